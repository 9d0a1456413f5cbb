import math
import pathlib
import re

import numpy as np
import pytest
from simulate import corner_deck, run_deck, signoff_parameters

from tiles.kits import load
from tiles.logamp import circuit, post
from tiles.logamp.decks import DUT

KIT = load("sky130")
BENCH = pathlib.Path("benches/core.sp")
PARAMETERS = {"vin_min": 5e-3, "vin_max": 0.5, "conformity_max_db": 2.0}
CELLS = ["logamp", "logamp_bench"]


def without_startup(netlist):
    """Deliberate test bug: the amplifier with its start-up device pair deleted, so that the
    constant-gm core can rest at zero current."""
    lines = [line for line in netlist.splitlines() if not line.startswith("Xstartn ")]
    assert len(lines) == len(netlist.splitlines()) - 1
    return "\n".join(lines) + "\n"


def run_core(out, folder):
    text = run_deck(KIT, out, CELLS, corner_deck(BENCH.read_text(), PARAMETERS), folder)
    with signoff_parameters(PARAMETERS):
        figures = post.core(folder, circuit.Sizing.load(KIT.name))
    return text, figures


@pytest.fixture(scope="module")
def clean_run(logamp_sky130, tmp_path_factory):
    folder = tmp_path_factory.mktemp("core_tt")
    text, figures = run_core(logamp_sky130, folder)
    return folder, text, figures


def test_supply_current_at_tt_is_the_designed_sum(clean_run):
    _, _, figures = clean_run
    idd = figures["idd_ma"]

    # designed currents: eight gain stages of 8 core units, the core's two branches, the
    # summing mirror from ibias = V_BG/R_ref, and the stand-in's own branch
    unit = 12.5e-6
    stages = 8 * 8 * unit
    core = 2 * unit
    ibias = 0.64 / (8 * 2600)
    summing = ibias * (4 + 17 + 3 * 13) / 4
    designed = (stages + core + summing + ibias) * 1e3
    assert designed == pytest.approx(1.317, abs=0.001)
    assert idd == pytest.approx(designed, rel=0.10)


def test_slope_at_tt_is_the_designed_slope(clean_run):
    folder, _, figures = clean_run
    designed = 100e-6 * 1300 / (20 * math.log10(320 ** 0.25))
    vin, vout, _ = post.transfer(folder, circuit.Sizing.load(KIT.name))
    keep = (vin >= 5e-3 * 0.999) & (vin <= 0.5 * 1.001)
    slope = np.polyfit(20 * np.log10(vin[keep]), vout[keep], 1)[0]
    assert slope / designed == pytest.approx(1.0, abs=0.05)
    assert figures["slope_ratio"] == pytest.approx(slope / designed, rel=1e-6)
    assert figures["conformity_db"] < 2.0 and figures["conformity_ok"] == 1


def test_transfer_has_both_polarities_at_forty_points(clean_run):
    folder, _, _ = clean_run
    vin, vout, _ = post.transfer(folder, circuit.Sizing.load(KIT.name))
    for sign in (1, -1):
        points = vin[(sign * vin >= 5e-3 * 0.999) & (sign * vin <= 0.5 * 1.001)]
        assert len(points) >= 40
        steps = np.diff(np.log(np.sort(sign * points)))
        assert steps == pytest.approx(np.full(len(steps), math.log(100) / 40), rel=1e-3)
    assert np.all(np.sign(vout[np.abs(vin) > 0]) == np.sign(vin[np.abs(vin) > 0]))


def test_every_output_rises_with_a_positive_input(logamp_sky130, tmp_path):
    nets = [f"{stage}{path}" for stage in "ap" for path in range(1, 5)]
    prints = " ".join(f"v(xdut.{net}p)-v(xdut.{net}n)" for net in nets)
    deck = "\n".join([
        "signs: every stage output at +50 mV",
        *DUT,
        "Vp vinp 0 {logamp_vicm + 0.025}",
        "Vn vinn 0 {logamp_vicm - 0.025}",
        ".control", "op", f"print {prints} v(voutp)-v(voutn)", ".endc", ".end"])
    text = run_deck(KIT, logamp_sky130, CELLS, deck, tmp_path)
    values = [float(value) for value in re.findall(r"^\S+ = (\S+)$", text, re.M)]
    assert len(values) == len(nets) + 1, text[-2000:]
    assert all(value > 0 for value in values), dict(zip(nets + ["out"], values))


def test_a_core_without_startup_fails_conformity(logamp_sky130, tmp_path):
    netlist = logamp_sky130 / "spice" / "logamp.spice"
    planted = tmp_path / "planted" / "sky130"
    (planted / "spice").mkdir(parents=True)
    (planted / "spice" / "logamp.spice").write_text(without_startup(netlist.read_text()))
    bench = logamp_sky130 / "spice" / "logamp_bench.spice"
    (planted / "spice" / "logamp_bench.spice").write_text(bench.read_text())
    _, figures = run_core(planted, tmp_path / "run")
    ramp = post.read_ramp(tmp_path / "run" / "ramp.dat")
    print(f"without start-up: {ramp}, conformity_db {figures['conformity_db']:g}")
    assert figures["conformity_db"] == post.DEAD_CORE_DB and figures["conformity_ok"] == 0
