import re
from dataclasses import dataclass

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


# BENCHES
# deck, the sweep, figures a cell, the cells planted with 1:2 judged as 1:3, the first output's
# name, and the source that measures it in the first cell

@dataclass(frozen=True)
class RatioBench:
    deck: str
    cells: object
    outputs: object
    planted: object
    first_output: str
    first_source: str
    first_nodes: str


BENCHES = {
    "mirror": RatioBench("mirror_ratio.sp", sweep.mirrors, lambda spec: len(spec.ratios) - 1,
                         lambda spec: spec.ratios[:2] == (1, 2), "d1", "Vout0_1", "d0_{n}"),
    "resistor": RatioBench("resistor_ratio.sp", sweep.resarrays, lambda spec: len(spec.resistors) - 1,
                           lambda spec: spec.resistors[:2] == ("1", "2s"), "r1", "Vr0_1", "r0a_{n} r0b_{n}"),
}


def bench_of(built, name):
    """Kit, build folder, bench, its sweep's cells and its deck's text."""
    kit, out = built
    bench = BENCHES[name]
    return kit, out, bench, bench.cells(kit), (out / "benches" / bench.deck).read_text()


@pytest.mark.parametrize("name", BENCHES)
def test_bench_prints_once_per_output(built, name):
    kit, out, bench, cells, deck = bench_of(built, name)
    assert deck.count("echo ratio_error_pct = ") == sum(map(bench.outputs, cells))
    for index, spec in enumerate(cells):
        assert f"X{index} {bench.first_nodes.format(n=index)} " in deck and deck.count(spec.name) >= 2


@pytest.mark.parametrize("name", BENCHES)
def test_one_to_two_judged_as_one_to_three_reads_33_percent(built, name, tmp_path):
    kit, out, bench, cells, deck = bench_of(built, name)
    planted = []
    for index, spec in enumerate(cells):
        if bench.planted(spec):
            deck = judged_as(deck, index, 1, 2, 3)
            planted.append((spec.name, bench.first_output))
    assert len(planted) >= 2
    text = run_deck(kit, out, [spec.name for spec in cells], deck, tmp_path / "planted")
    found = figures(text)
    assert len(found) == sum(map(bench.outputs, cells)), text[-2000:]

    # the schematic's own ratio is exact to well under 0.01 %
    for cell, output, value in found:
        if (cell, output) in planted:
            assert 32.33 <= float(value) <= 34.33, (cell, output, value)
        else:
            assert float(value) < 0.01, (cell, output, value)


@pytest.mark.parametrize("name", BENCHES)
def test_missing_source_prints_no_figure(built, name, tmp_path):
    kit, out, bench, cells, deck = bench_of(built, name)
    deck = re.sub(rf"^{bench.first_source} .*\n", "", deck, flags=re.M)
    text = run_deck(kit, out, [spec.name for spec in cells], deck, tmp_path / "missing")
    found = figures(text)
    assert found[0] == (cells[0].name, bench.first_output, "")
    assert all(value for _, _, value in found[1:])
    assert "Error" in text
