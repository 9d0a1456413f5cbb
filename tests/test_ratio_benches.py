import re

import pytest
from simulate import run_deck

from tiles import build
from tiles.kits import KITS, load
from tiles.primitives import sweep


@pytest.fixture(scope="module", params=KITS)
def built(request, tmp_path_factory):
    kit = load(request.param)
    out = tmp_path_factory.mktemp(f"ratio_{kit.name}")
    build.build_primitives(kit, out)
    return kit, out


def figures(text):
    """(cell, output, value) for every figure the bench printed."""
    found = re.findall(r"^(\S+) (\S+)\n+ratio_error_pct = *(\S*)$", text, re.M)
    return [(cell, output, value) for cell, output, value in found]


def judged_as(deck, index, output, units, ratio):
    """Copy of the bench in which one output of cell `index` is judged against `ratio` units
    in place of its own."""
    pattern = re.compile(rf"^(let error{index}_{output} = abs\(.* / )(\S+)( - 1\) \* 100)$", re.M)
    found = pattern.search(deck)
    assert found, f"no error line for output {output} of cell {index}"
    expected = float(found.group(2)) / units * ratio
    return deck[:found.start(2)] + f"{expected:.6g}" + deck[found.end(2):]


# MIRROR

def test_bench_prints_once_per_output(built):
    kit, out = built
    deck = (out / "benches" / "mirror_ratio.sp").read_text()
    mirrors = sweep.mirrors(kit)
    assert deck.count("echo ratio_error_pct = ") == sum(len(spec.ratios) - 1 for spec in mirrors)
    for index, spec in enumerate(mirrors):
        assert f"X{index} d0_{index} " in deck and deck.count(spec.name) >= 2


def test_one_to_two_judged_as_one_to_three_reads_33_percent(built, tmp_path):
    kit, out = built
    mirrors = sweep.mirrors(kit)
    deck = (out / "benches" / "mirror_ratio.sp").read_text()
    planted = []
    for device in ("nmos", "pmos"):
        index = next(index for index, spec in enumerate(mirrors)
                     if spec.device == device and spec.ratios[:2] == (1, 2))
        deck = judged_as(deck, index, 1, 2, 3)
        planted.append((mirrors[index].name, "d1"))
    text = run_deck(kit, out, [spec.name for spec in mirrors], deck, tmp_path / "planted")
    found = figures(text)
    assert len(found) == sum(len(spec.ratios) - 1 for spec in mirrors), text[-2000:]

    # the schematic's own ratio is exact to well under 0.01 %
    for cell, output, value in found:
        if (cell, output) in planted:
            assert 32.33 <= float(value) <= 34.33, (cell, output, value)
        else:
            assert float(value) < 0.01, (cell, output, value)


def test_missing_output_source_prints_no_figure(built, tmp_path):
    kit, out = built
    mirrors = sweep.mirrors(kit)
    deck = (out / "benches" / "mirror_ratio.sp").read_text()
    deck = re.sub(r"^Vout0_1 .*\n", "", deck, flags=re.M)
    text = run_deck(kit, out, [spec.name for spec in mirrors], deck, tmp_path / "missing")
    found = figures(text)
    assert found[0] == (mirrors[0].name, "d1", "")
    assert all(value for _, _, value in found[1:])
    assert "Error" in text


# RESISTOR ARRAY

def test_resistor_bench_prints_once_per_resistor_after_the_first(built):
    kit, out = built
    deck = (out / "benches" / "resistor_ratio.sp").read_text()
    arrays = sweep.resarrays(kit)
    assert deck.count("echo ratio_error_pct = ") == sum(len(spec.resistors) - 1 for spec in arrays)
    for index, spec in enumerate(arrays):
        assert f"X{index} r0a_{index} r0b_{index} " in deck and deck.count(spec.name) >= 2


def test_resistor_one_to_two_judged_as_one_to_three_reads_33_percent(built, tmp_path):
    kit, out = built
    arrays = sweep.resarrays(kit)
    deck = (out / "benches" / "resistor_ratio.sp").read_text()
    planted = []
    for index, spec in enumerate(arrays):
        if spec.resistors[:2] == ("1", "2s"):
            deck = judged_as(deck, index, 1, 2, 3)
            planted.append((spec.name, "r1"))
    assert planted
    text = run_deck(kit, out, [spec.name for spec in arrays], deck, tmp_path / "planted")
    found = figures(text)
    assert len(found) == sum(len(spec.resistors) - 1 for spec in arrays), text[-2000:]
    for cell, output, value in found:
        if (cell, output) in planted:
            assert 32.33 <= float(value) <= 34.33, (cell, output, value)
        else:
            assert float(value) < 0.01, (cell, output, value)


def test_resistor_missing_source_prints_no_figure(built, tmp_path):
    kit, out = built
    arrays = sweep.resarrays(kit)
    deck = (out / "benches" / "resistor_ratio.sp").read_text()
    deck = re.sub(r"^Vr0_1 .*\n", "", deck, flags=re.M)
    text = run_deck(kit, out, [spec.name for spec in arrays], deck, tmp_path / "missing")
    found = figures(text)
    assert found[0] == (arrays[0].name, "r1", "")
    assert all(value for _, _, value in found[1:])
    assert "Error" in text
