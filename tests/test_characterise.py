import math
from pathlib import Path

import pytest

from tiles import characterise
from tiles.characterise import Bench, CharacteriseError, LawCheck, Spread
from tiles.kits import KITS, load
from tiles.primitives.resarray import ResArray

CASES = Path(__file__).parent / "cases" / "characterise"
KEYS = ["mirror_n.ratio_error_pct@w2", "mirror_n.ratio_error_pct@w8"]


def sizes(small_sigma, large_sigma, figure="mirror_n.ratio_error_pct"):
    return Spread(figure, "w2", 4.0, 0.0, small_sigma), Spread(figure, "w8", 16.0, 0.0, large_sigma)


def law(deviation):
    return LawCheck("mirror_n.ratio_error_pct", "w2", "w8", 2.0 * (1 + deviation), 2.0)


# AREA LAW

@pytest.mark.parametrize("measured, agrees", [
    (2.58, True),       # 29 % above sqrt(16 / 4)
    (2.62, False),      # 31 % above
    (1.42, True),       # 29 % below
    (1.38, False),      # 31 % below
])
def test_area_law_limit_is_30_percent(measured, agrees):
    check = characterise.area_law(*sizes(measured, 1.0))
    assert check.expected == pytest.approx(2.0)
    assert check.measured == pytest.approx(measured)
    assert check.agrees is agrees


def test_area_law_takes_the_sizes_in_either_order():
    small, large = sizes(5.0, 2.0)
    forward, backward = characterise.area_law(small, large), characterise.area_law(large, small)
    assert forward == backward
    assert (forward.small, forward.large, forward.measured) == ("w2", "w8", 2.5)


@pytest.mark.parametrize("small_sigma, large_sigma", [(0.0, 1.0), (1.0, 0.0), (float("nan"), 1.0)])
def test_area_law_refuses_a_size_without_spread(small_sigma, large_sigma):
    with pytest.raises(CharacteriseError, match="no spread"):
        characterise.area_law(*sizes(small_sigma, large_sigma))


def test_area_law_refuses_equal_areas_and_two_figures():
    small, _ = sizes(1.0, 1.0)
    with pytest.raises(CharacteriseError, match="both sizes"):
        characterise.area_law(small, small)
    other = Spread("mirror_p.ratio_error_pct", "w8", 16.0, 0.0, 1.0)
    with pytest.raises(CharacteriseError, match="cannot compare"):
        characterise.area_law(small, other)


def test_law_checks_need_exactly_two_sizes():
    small, large = sizes(2.0, 1.0)
    third = Spread(small.figure, "w4", 8.0, 0.0, 1.5)
    with pytest.raises(CharacteriseError, match="3 sizes"):
        characterise.law_checks([small, large, third])
    with pytest.raises(CharacteriseError, match="1 sizes"):
        characterise.law_checks([small])


def test_worst_check_in_either_order():
    mild, bad = law(0.10), law(-0.25)
    assert characterise.worst([mild, bad]) is bad
    assert characterise.worst([bad, mild]) is bad
    with pytest.raises(CharacteriseError):
        characterise.worst([])


# SPREAD

def test_spread_is_mean_and_sample_sigma():
    assert characterise.spread([1.0, 2.0, 3.0]) == (2.0, 1.0)
    assert characterise.spread([3.0, 1.0, 2.0]) == (2.0, 1.0)


@pytest.mark.parametrize("values", [[], [1.0], [1.0, float("nan")], [1.0, float("inf")]])
def test_spread_refuses_too_few_or_bad_samples(values):
    with pytest.raises(CharacteriseError):
        characterise.spread(values)


# PARSING

def test_good_log_is_read():
    values = characterise.read_log(CASES / "good.out", KEYS)
    assert values == {KEYS[0]: -17.4371, KEYS[1]: 0.665649}


@pytest.mark.parametrize("name, words", [
    ("missing_figure.out", "no figure mirror_n.ratio_error_pct@w8"),
    ("blank_value.out", "reads '', not a number"),
    ("garbled_value.out", "reads '0.66-5649', not a number"),
    ("not_a_number.out", "reads nan"),
    ("printed_twice.out", "printed twice"),
    ("unexpected_figure.out", "unexpected figure mirror_n.ratio_error_pct@w4"),
    ("failed_measure.out", "ngspice reported: Error"),
    ("empty.out", "output is empty"),
    ("not_text.out", "is not text"),
    ("absent.out", "no ngspice output"),
])
def test_bad_log_fails(name, words):
    with pytest.raises(CharacteriseError, match=words):
        characterise.read_log(CASES / name, KEYS)


def test_missing_run_log_fails(tmp_path):
    folder = characterise.run_folder(tmp_path, 1)
    folder.mkdir(parents=True)
    (folder / "ngspice.log").write_text((CASES / "good.out").read_text())
    assert characterise.read_samples(tmp_path, [1], KEYS)[1][KEYS[0]] == -17.4371
    with pytest.raises(CharacteriseError, match="seed002"):
        characterise.read_samples(tmp_path, [1, 2], KEYS)


# NETLISTS AND DECKS

def test_split_writes_one_instance_a_device():
    netlist = ".subckt cell d g s b\nXd0 d g s b model w=1 l=0.5 m=3\nXd1 d g s b model w=1 l=0.5\n.ends cell\n"
    lines = characterise.split_multipliers(netlist).splitlines()
    assert lines[0] == ".subckt cell_split d g s b" and lines[-1] == ".ends cell_split"
    assert lines[1:-1] == ["Xd0_0 d g s b model w=1 l=0.5", "Xd0_1 d g s b model w=1 l=0.5",
                           "Xd0_2 d g s b model w=1 l=0.5", "Xd1 d g s b model w=1 l=0.5"]


def test_split_drops_mult_with_m():
    lines = characterise.split_multipliers("Xd0 d g s b model w=1 l=0.5 m=2 mult=2\n").splitlines()
    assert lines == ["Xd0_0 d g s b model w=1 l=0.5", "Xd0_1 d g s b model w=1 l=0.5"]


@pytest.mark.parametrize("count", ["0", "2.5", "{mult}"])
def test_split_refuses_a_multiplier_it_cannot_count(count):
    with pytest.raises(CharacteriseError, match="cannot split"):
        characterise.split_multipliers(f"Xd0 d g s b model w=1 l=0.5 m={count}\n")


def test_deck_reaches_the_kit_through_pdk_root(tmp_path, monkeypatch):
    kit = load("sky130")
    library = tmp_path / kit.pdk / "libs.tech/combined/sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text("* stand-in\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    benches = characterise.all_benches(kit)
    seeded = characterise.deck(kit, benches, characterise.sky130_models(kit, True), 7)
    assert f".lib {library} tt_mm\n.option seed=7\n" in seeded
    plain = characterise.deck(kit, benches, characterise.sky130_models(kit, False), None)
    assert f".lib {library} tt\n" in plain and ".option seed" not in plain
    assert seeded.count("echo figure ") == len(benches) > 0


@pytest.mark.parametrize("name", KITS)
def test_resistor_pair_needs_two_equal_resistors(name):
    kit = load(name)
    width = characterise.RESISTOR_SIZES[name][0][0]
    bench = characterise.resistor_bench(kit, ResArray(width, 10.0, ("2s", "2s")))
    assert bench.area == pytest.approx(2 * width * 10.0)
    for resistors in (("2s", "4s"), ("2s", "2s", "2s")):
        with pytest.raises(CharacteriseError, match="two resistors of equal units"):
            characterise.resistor_bench(kit, ResArray(width, 10.0, resistors))


# FAILURES OF THE COMMAND

def test_unknown_kit_fails(tmp_path, capsys):
    assert characterise.main(["--kit", "nokit", "--out", str(tmp_path)]) == 2
    assert "nokit" in capsys.readouterr().err


@pytest.mark.parametrize("extra, words", [(["--samples", "1"], "two samples"), (["--jobs", "4"], "jobs")])
def test_bad_counts_fail(tmp_path, capsys, extra, words):
    assert characterise.main(["--kit", "sg13g2", "--out", str(tmp_path), *extra]) == 2
    assert words in capsys.readouterr().err


def test_missing_kit_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "empty"))
    assert characterise.main(["--kit", "sg13g2", "--samples", "2", "--out", str(tmp_path / "out")]) == 2
    assert "no kit file" in capsys.readouterr().err
    monkeypatch.delenv("PDK_ROOT")
    assert characterise.main(["--kit", "sky130", "--samples", "2", "--out", str(tmp_path / "out")]) == 2
    assert "PDK_ROOT is not set" in capsys.readouterr().err


def test_unmeasured_figure_fails_the_command(tmp_path, monkeypatch, capsys):
    broken = Bench("broken.ratio_error_pct", "w1", 1.0, (), ("Rload{n} vdd 0 1k",), "i(Vnowhere{n}) * 100")
    monkeypatch.setattr(characterise, "BENCHES", (characterise.mirror_benches, lambda kit: [broken]))
    assert characterise.main(["--kit", "sg13g2", "--samples", "2", "--out", str(tmp_path)]) == 2
    assert "Error" in capsys.readouterr().err


def test_missed_area_law_fails_the_command(tmp_path, monkeypatch, capsys):
    checks = [law(0.05), law(0.31)]
    monkeypatch.setattr(characterise, "characterise", lambda *args: ("table\n", [], checks))
    assert characterise.main(["--kit", "sg13g2", "--out", str(tmp_path)]) == 1
    assert "worst mirror_n.ratio_error_pct +31.0%" in capsys.readouterr().err
    monkeypatch.setattr(characterise, "characterise", lambda *args: ("table\n", [], checks[:1]))
    assert characterise.main(["--kit", "sg13g2", "--out", str(tmp_path)]) == 0


def test_timed_out_run_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(characterise, "RUN_TIMEOUT", 0.01)
    assert characterise.main(["--kit", "sg13g2", "--samples", "2", "--out", str(tmp_path)]) == 2
    assert "ran past" in capsys.readouterr().err


# REAL SAMPLES

@pytest.fixture(scope="module", params=KITS)
def sampled(request, tmp_path_factory):
    kit = load(request.param)
    out = tmp_path_factory.mktemp(f"characterise_{kit.name}")
    text, found, checks = characterise.characterise(kit, 3, out)
    return kit, out, found, checks


def test_three_seeds_spread_every_figure(sampled):
    kit, out, found, checks = sampled
    assert len(found) == len(characterise.all_benches(kit)) == 2 * len(checks)
    assert all(size.sigma > 0 and math.isfinite(size.mean) for size in found)
    assert (out / "samples.csv").read_text().count("\n") == 4


def test_same_seed_draws_the_same_devices(sampled, tmp_path):
    kit, out, _, _ = sampled
    benches = characterise.all_benches(kit)
    keys = [bench.key for bench in benches]
    characterise.run_samples(kit, benches, characterise.MODELS[kit.name](kit, True), [1], tmp_path)
    again = characterise.read_samples(tmp_path, [1], keys)[1]
    first, second = (characterise.read_samples(out, [seed], keys)[seed] for seed in (1, 2))
    assert again == first
    assert all(first[key] != second[key] for key in keys)


@pytest.mark.parametrize("name", KITS)
def test_no_mismatch_gives_no_spread(name, tmp_path):
    kit = load(name)
    _, found, checks = characterise.characterise(kit, 2, tmp_path, mismatch=False)
    assert checks == []
    for size in found:
        assert size.sigma == 0, size
        assert abs(size.mean) < 0.01, size
