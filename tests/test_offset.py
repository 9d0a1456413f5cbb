"""The core bench's offset under mismatch against the path-4 offset budget from the kit's
coefficients, the offset figure against a planted input offset, and the budget's own reading
and arithmetic."""
import math
import os
import pathlib
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest
from simulate import bench_deck, signoff_parameters

from tiles import measure
from tiles.kits import load
from tiles.logamp import circuit, decks, post
from tiles.logamp.studies import crossings, offset

BENCH = pathlib.Path("benches/core.sp")
SKIPPED = ("* SUPPLY RAMP FROM ZERO", "* OFFSET AT ZERO INPUT")
SEEDS = range(1, 41)                 # the mc_yield row's 40 samples
AGREEMENT = 1.5                      # the measured sigma and the budget within this factor
PLANTED_MV = 2.0


# DECKS
def offset_only(text):
    """The core bench with its offset search alone, on the operating point that it starts from:
    the supply ramp and the transfer sweep take most of its time and draw no random number, so
    they are cut."""
    start, end = (text.find(marker) for marker in SKIPPED)
    assert 0 <= start < end, "the core bench's ramp and offset sections are not where this test expects"
    return text[:start] + "op\n\n" + text[end:]


def zero_offset(folder):
    return measure.offset_mv(*measure.read_table(folder / "zero.dat", ("vin", "vout", "gain")))


@pytest.fixture(scope="module", params=["sky130", "sg13g2"])
def samples(request, tmp_path_factory):
    """(kit, netlists, vdd, parameters, offsets in mV of seeds 1 to 40, budget lines, budget total)."""
    kit = load(request.param)
    root = tmp_path_factory.mktemp(f"offset_{kit.name}")
    netlists = root / "netlists"
    circuit.write(kit, netlists, root / "neutral")
    locked = crossings.locked_tt(kit.name)
    assert locked.samples == len(SEEDS)
    vdd, parameters = locked.yield_vdd, locked.parameters
    body = offset_only(BENCH.read_text())

    def sample(seed):
        folder = root / f"sample_{seed}"
        decks.ngspice(kit, bench_deck(kit, body, netlists, vdd, parameters, seed), folder)
        return zero_offset(folder)

    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        offsets = list(pool.map(sample, SEEDS))
    lines, total = offset.estimate(kit, root / "budget", netlists / "spice")
    return kit, netlists, vdd, parameters, np.array(offsets), lines, total


# THE BENCH UNDER MISMATCH
def test_mismatch_moves_the_offset(samples):
    """A run in which every sample gives the same figure is a failure of the bench."""
    kit, *_, offsets, _, _ = samples
    assert len(set(np.round(offsets, 6))) == len(SEEDS), f"{kit.name}: samples repeat an offset: {offsets}"


def test_offset_sigma_agrees_with_the_budget(samples):
    kit, *_, offsets, lines, total = samples
    sigma = float(np.std(offsets, ddof=1))
    print(f"{kit.name}: sigma {sigma:.3f} mV over {len(offsets)} samples, mean {np.mean(offsets):+.3f} mV; "
          f"budget {total:.3f} mV: " + ", ".join(f"{line.name} {line.referred_mv:.3f}" for line in lines))
    assert total / AGREEMENT <= sigma <= total * AGREEMENT


def test_the_short_deck_draws_as_the_whole_bench(samples, tmp_path):
    """Seed 1 through the whole core bench gives the short deck's offset: the cut sections draw
    nothing, so the 40 short runs stand for the bench's own samples."""
    kit, netlists, vdd, parameters, offsets, _, _ = samples
    decks.ngspice(kit, bench_deck(kit, BENCH.read_text(), netlists, vdd, parameters, SEEDS[0]), tmp_path)
    with signoff_parameters(parameters):
        figures = post.core(tmp_path, circuit.Sizing.load(kit.name))
    assert figures["vos_mv"] == pytest.approx(offsets[0], abs=1e-4)


def test_a_planted_input_offset_reads_back(samples, tmp_path):
    """Second calculation of vos_mv: vinp raised by 2 mV with no mismatch reads +2 mV. A sign
    or a factor of 2 would show."""
    kit, netlists, vdd, parameters, *_ = samples
    body = offset_only(BENCH.read_text())
    decks.ngspice(kit, bench_deck(kit, body, netlists, vdd, parameters), tmp_path / "clean")
    decks.ngspice(kit, bench_deck(kit, body, netlists, vdd, parameters, planted_mv=PLANTED_MV),
                      tmp_path / "planted")
    clean, planted = zero_offset(tmp_path / "clean"), zero_offset(tmp_path / "planted")
    assert abs(clean) < 0.01
    assert planted - clean == pytest.approx(PLANTED_MV, abs=0.02)


# THE BUDGET'S READING OF THE KIT
def test_kit_coefficients_as_the_model_files_give_them():
    sky130 = offset.coefficients(load("sky130"))
    shape = (0.008 * 8 / 1.0 + 0.992) * (0.035 * 7 / 3.5 + 0.965) * (0.001 * 56 / 3.5 + 0.999)
    assert sky130.threshold(3.5, 1.0) == pytest.approx(3.356e-3 * shape, rel=1e-9)
    assert sky130.factor(3.5, 1.0, 8) == 0 and sky130.sheet == pytest.approx(2.06e-2)
    sg13g2 = offset.coefficients(load("sg13g2"))
    assert sg13g2.threshold(3.5, 1.0) == pytest.approx(3.9e-3)
    expected = math.sqrt((0.005 / math.sqrt(3.5 * 24)) ** 2 + (4e-3 / 3.5) ** 2 + (2e-3 / 1.0) ** 2)
    assert sg13g2.factor(3.5, 1.0, 24) == pytest.approx(expected, rel=1e-9)
    assert sg13g2.sheet == pytest.approx(0.015)


@pytest.mark.parametrize("text, message", [
    ("", "0 values"),
    ("+ sw_mm_x = 1e-3\n+ sw_mm_x = 2e-3\n", "2 values"),
    ("+ sw_mm_x = 1e-3e\n", "not a number"),
    ("+ sw_mm_x = 0\n", "not a positive number"),
    ("+ sw_mm_x = -1e-3\n", "not a positive number"),
])
def test_a_missing_or_garbled_coefficient_fails(text, message):
    with pytest.raises(offset.BudgetError, match=message):
        offset.number(text, "sw_mm_x", "models")


def test_a_shape_with_anything_but_numbers_w_and_l_is_not_read():
    good = "+ delvto = {swx_vth*(0.008*8/l+0.992)*(0.001*56/(w*l)+0.999)}\n"
    assert offset.SHAPE.search(good).group(1) == "(0.008*8/l+0.992)*(0.001*56/(w*l)+0.999)"
    for bad in ("+ delvto = {swx_vth*(0.008*8/l+0.992)*exp(w)}\n", "+ delvto = {swx_vth*(0.008*nf/l)}\n",
                "+ delvto = {swx_vth}\n"):
        assert not offset.SHAPE.search(bad)


def test_a_kit_without_its_model_files_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    for name in ("sky130", "sg13g2"):
        with pytest.raises(offset.BudgetError, match="no kit file"):
            offset.coefficients(load(name))


def test_a_kit_without_coefficients_fails():
    class Nokit:
        name = "nokit"
    with pytest.raises(offset.BudgetError, match="no mismatch coefficients for kit nokit"):
        offset.coefficients(Nokit())


# THE BUDGET'S ARITHMETIC
HAND = offset.Coefficients(lambda w, l: 5e-3, lambda w, l, m: 0.01, 0.02, ())
GM_ID = {"s1p4": 10.0, "s2p4": 20.0, "sum4": 10.0}
GAINS = {"s1p4": 4.0, "s2p4": 5.0}


def test_budget_lines_by_hand():
    """SKY130's sizing: first 3.5/1 x 8, second 3.5/0.5 x 4, summing 3.5/0.5 x 6, loads of two
    1.41 x 10.08 um units, with A_VT 5 mV um, a 1 % current-factor draw and A_R 2 % um."""
    lines = {line.name: line for line in offset.budget(circuit.Sizing.load("sky130"), HAND, GM_ID, GAINS)}

    def pair(area, gm_id):
        return math.sqrt(2) * math.hypot(5e-3 / math.sqrt(area), 0.01 / gm_id) * 1e3

    loads = math.sqrt(2) * 0.02 / math.sqrt(1.41 * 10.08) / math.sqrt(2)
    expected = {"first-stage pair": pair(28.0, 10.0), "first-stage loads": loads / 10.0 * 1e3,
                "second-stage pair": pair(7.0, 20.0) / 4.0, "second-stage loads": loads / 20.0 * 1e3 / 4.0,
                "summing pair": pair(10.5, 10.0) / 20.0}
    for name, value in expected.items():
        assert lines[name].referred_mv == pytest.approx(value, rel=1e-9), name
    assert offset.total_mv(lines.values()) == pytest.approx(math.sqrt(sum(v * v for v in expected.values())))


@pytest.mark.parametrize("gm_id, gains, message", [
    ({"s1p4": 10.0, "s2p4": 20.0}, GAINS, "sum4"),
    (dict(GM_ID, s2p4=0.0), GAINS, "s2p4"),
    (GM_ID, {"s1p4": 4.0}, "gain of s2p4"),
    (GM_ID, {"s1p4": -4.0, "s2p4": 5.0}, "gain of s1p4"),
])
def test_a_missing_or_unusable_operating_point_fails(gm_id, gains, message):
    with pytest.raises(offset.BudgetError, match=message):
        offset.budget(circuit.Sizing.load("sky130"), HAND, gm_id, gains)
