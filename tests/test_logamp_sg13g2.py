"""The amplifier on SG13G2 at tt, outside signoff: its supply current against the designed
currents, and its slope against the designed slope."""
import math
import pathlib
import re

import numpy as np
import pytest
from simulate import corner_deck, run_deck, signoff_parameters

from tiles.kits import load
from tiles.logamp import circuit, post

KIT = load("sg13g2")
BENCH = pathlib.Path("benches/core.sp")
PARAMETERS = {"vin_min": 5e-3, "vin_max": 0.5, "conformity_max_db": 2.0}
CELLS = ["logamp", "logamp_bench"]

# Drain voltages at tt from the design: first-stage tails at vicm less an input V_GS of about
# 0.3 V, second-stage tails at 1.2 V less the load drop of 0.2 V and a V_GS, summing tails at
# the path outputs' 1.0 V less a V_GS of 0.45 V
FIRST_TAIL_V, SECOND_TAIL_V, SUMMING_TAIL_V = 0.35, 0.6, 0.55


@pytest.fixture(scope="module")
def sizing():
    return circuit.Sizing.load(KIT.name)


@pytest.fixture(scope="module")
def clean_run(logamp_sg13g2, tmp_path_factory):
    folder = tmp_path_factory.mktemp("core_tt_sg13g2")
    text = run_deck(KIT, logamp_sg13g2, CELLS, corner_deck(BENCH.read_text(), PARAMETERS), folder)
    with signoff_parameters(PARAMETERS):
        figures = post.core(folder, circuit.Sizing.load(KIT.name))
    return folder, text, figures


def mirror_rise(sizing, role, current, drains, folder):
    """Output current over diode current of one unit of a mirror role's device, the diode fed
    `current` and each output held at one of `drains`: a simulation of kit devices alone. A
    mirror cell's unit is two fingers a row."""
    width, length = sizing.number(f"{role}.width"), sizing.number(f"{role}.length")
    fingers = 2 * sizing.table[role].get("rows", 1)
    unit = f"{KIT.models['nmos']} w={width:g}u l={length:g}u m={fingers}"
    lines = [f"mirror rise of {role}", f"Iref 0 g {current:g}", f"XD g g 0 0 {unit}"]
    for index, drain in enumerate(drains):
        lines += [f"Vd{index} d{index} 0 {drain:g}", f"XO{index} d{index} g 0 0 {unit}"]
    lines += [".control", "op", *(f"print -i(Vd{index})" for index in range(len(drains))), ".endc", ".end"]
    text = run_deck(KIT, folder, [], "\n".join(lines), folder / f"rise_{role}")
    values = [float(value) for value in re.findall(r"^-i\(vd\d+\) = (\S+)$", text, re.M)]
    assert len(values) == len(drains), text[-2000:]
    return [value / current for value in values]


def test_supply_current_at_tt_is_the_designed_sum(clean_run, sizing, tmp_path):
    _, _, figures = clean_run
    idd = figures["idd_ma"]

    # designed currents: eight gain stages of bias.stage units each, the core's two branches,
    # the summing mirror from ibias = V_BG/R_ref, and the stand-in's own branch; each mirror
    # output at its stage's drain voltage against its diode
    unit = sizing.number("bias.core_current")
    first, second = mirror_rise(sizing, "bias", unit, [FIRST_TAIL_V, SECOND_TAIL_V], tmp_path)
    units = sizing.number("bias.stage") * circuit.PATHS
    stages = units * unit * (first + second)
    core = 2 * unit
    ibias = sizing.number("interface.vbg") / sizing.resistance("resistors.reference")
    reference = sizing.number("tails.reference")
    (summing_rise,) = mirror_rise(sizing, "tails", ibias / reference, [SUMMING_TAIL_V], tmp_path)
    summing = ibias * (sizing.number("tails.wide") + 3 * sizing.number("tails.narrow")) / reference * summing_rise
    designed = (stages + core + summing + ibias) * 1e3
    print(f"idd {idd:.3f} mA against {designed:.3f} mA designed: stages {stages * 1e3:.3f} (rise {first:.3f}, "
          f"{second:.3f}), core {core * 1e3:.3f}, summing {summing * 1e3:.3f} (rise {summing_rise:.3f}), "
          f"reference {ibias * 1e3:.3f}")
    # the summing tails are I_L*A/(A-1) and three I_L of the sizing
    assert summing == pytest.approx(sizing.summing_tail() * (circuit.step_ratio() / (circuit.step_ratio() - 1) + 3),
                                    rel=0.05)
    assert idd == pytest.approx(designed, rel=0.10)


def test_slope_at_tt_is_the_designed_slope(clean_run, sizing):
    folder, _, figures = clean_run
    designed = sizing.summing_tail() * sizing.output_load() / (20 * math.log10(320 ** 0.25))
    # 100 uA into four 1797 ohm units in parallel over 20*log10(4.2295) dB
    assert designed == pytest.approx(100e-6 * 1797 / 4 / 12.5257, rel=1e-3)
    vin, vout, _ = post.transfer(folder, sizing)
    keep = (vin >= 5e-3 * 0.999) & (vin <= 0.5 * 1.001)
    slope = np.polyfit(20 * np.log10(vin[keep]), vout[keep], 1)[0]
    print(f"slope {slope * 1e3:.3f} mV/dB against {designed * 1e3:.3f} mV/dB designed")
    # the sign too: a positive input raises voutp over voutn
    assert slope > 0
    assert slope / designed == pytest.approx(1.0, abs=0.05)
    assert figures["slope_ratio"] == pytest.approx(slope / designed, rel=1e-6)
    assert figures["conformity_db"] < 2.0 and figures["conformity_ok"] == 1
