import math
import pathlib
import re

import numpy as np
import pytest

from tiles import measure
from tiles.kits import load
from tiles.logamp import circuit, post
from tiles.logamp.studies import cells, crossings, fingers

BENCH = pathlib.Path("benches/core.sp")
LEVELS = 83
ITERATIONS_A_LEVEL = 50
# the dc sweep and the staircase's level ends agree within these
OUTPUT_V = 0.15e-3
CONFORMITY_DB = 0.01
SLOPE_RATIO = 0.002
SUPPLY = 0.002                       # share of the supply current
TRANSIENT = "tran 20n $&stop_time 0 100n"
RAMP_SECTION = "* SUPPLY RAMP FROM ZERO"
OFFSET_SECTION = "* OFFSET AT ZERO INPUT"


def counted(text):
    """The bench with a transient up to the staircase's start ahead of its own, and the
    iteration counts before, between and after them."""
    assert text.count(TRANSIENT) == 1, "the core bench's transient is not the one this test expects"
    lead = ".csparam lead_end = {stair_start}\n"
    text = text.replace(".control\n", lead + ".control\nrusage traniter\n", 1)
    return text.replace(TRANSIENT, f"tran 20n $&lead_end 0 100n\nrusage traniter\n{TRANSIENT}\nrusage traniter")


def iterations(output, limit=ITERATIONS_A_LEVEL):
    return measure.staircase_iterations(output, LEVELS, limit)


def swept(text):
    """The bench with its staircase replaced by a dc sweep of u, the way it read its transfer
    before the staircase; the offset search stays, after the operating point that it starts on."""
    text = re.sub(r"^Bu u 0 .*?(?=^Vmark )", "Vu u 0 0\n", text, count=1, flags=re.M | re.S)
    start, end = text.index(RAMP_SECTION), text.index(OFFSET_SECTION)
    sweep = ["dc Vu -41 41 1", "let vin = v(vd)", "let vout = v(voutp) - v(voutn)", "let idd = -i(Vsup) * 1e3",
             "wrdata sweep.dat vin vout idd", "op", ""]
    return text[:start] + "\n".join(sweep) + text[end:]


def figures(kit, vin, vout, idd):
    parameters = crossings.locked_tt(kit.name).parameters
    found = measure.core(vin, vout, parameters["vin_min"], parameters["vin_max"],
                         circuit.Sizing.load(kit.name).designed_slope(), parameters["conformity_max_db"])
    found["idd_ma"] = float(np.max(idd))
    return found


@pytest.fixture(scope="module", params=["sky130", "sg13g2"])
def staircase(request, tmp_path_factory):
    """(kit, netlists, ngspice's output, transfer at the level ends, its figures) at tt."""
    kit = load(request.param)
    netlists = request.getfixturevalue(f"logamp_{kit.name}")
    root = tmp_path_factory.mktemp(f"staircase_{kit.name}")
    output, seconds = cells.run_at_tt(kit, netlists, counted(BENCH.read_text()), root / "stair")
    transfer = post.transfer(root / "stair", circuit.Sizing.load(kit.name))
    print(f"{kit.name}: {iterations(output, math.inf):.2f} iterations a level, {seconds:.1f} s")
    return kit, netlists, output, transfer, figures(kit, *transfer)


def test_transfer_costs_at_most_fifty_iterations_a_level(staircase):
    _, _, output, _, _ = staircase
    assert 0 < iterations(output) <= ITERATIONS_A_LEVEL


def test_levels_agree_with_a_dc_sweep(staircase, tmp_path):
    """Second simulation of the transfer: a dc sweep of the same netlist at the same corner."""
    kit, netlists, _, (vin, vout, idd), found = staircase
    cells.run_at_tt(kit, netlists, swept(BENCH.read_text()), tmp_path)
    sweep_in, sweep_out, sweep_idd = measure.read_table(tmp_path / "sweep.dat", ("vin", "vout", "idd"))
    expected = figures(kit, sweep_in, sweep_out, sweep_idd)
    print(f"{kit.name}: largest level difference {np.abs(vout - sweep_out).max() * 1e6:.1f} uV; staircase "
          f"{found}, dc sweep {expected}")
    assert np.allclose(vin, sweep_in, rtol=1e-9, atol=1e-12)
    assert np.abs(vout - sweep_out).max() <= OUTPUT_V
    assert found["conformity_db"] == pytest.approx(expected["conformity_db"], abs=CONFORMITY_DB)
    assert found["conformity_neg_db"] == pytest.approx(expected["conformity_neg_db"], abs=CONFORMITY_DB)
    assert found["slope_ratio"] == pytest.approx(expected["slope_ratio"], abs=SLOPE_RATIO)
    assert found["idd_ma"] == pytest.approx(expected["idd_ma"], rel=SUPPLY)


def test_a_copy_with_every_finger_a_device_costs_as_few_iterations(staircase, tmp_path):
    """The extracted netlist will hold every finger as its own device; a copy of the schematic
    written that way stands in for it until the layout exists. Its run time is printed: the
    extracted core bench may take 40 s a run on one core on SKY130, the kit laid out first."""
    kit, netlists, _, _, found = staircase
    schematic = fingers.mos_count((netlists / "spice" / "logamp.spice").read_text(), kit)
    copy = tmp_path / "netlists"
    fingers.write_copy(netlists, copy)
    devices = fingers.mos_count((copy / "spice" / "logamp.spice").read_text(), kit)
    output, seconds = cells.run_at_tt(kit, copy, counted(BENCH.read_text()), tmp_path / "run")
    average = iterations(output)
    each = figures(kit, *post.transfer(tmp_path / "run", circuit.Sizing.load(kit.name)))
    print(f"{kit.name} per finger: {devices} MOS devices against {schematic} in the schematic, "
          f"{average:.1f} iterations a level, {seconds:.1f} s, {each}")
    assert 0 < average <= ITERATIONS_A_LEVEL
    for name in ("conformity_db", "conformity_neg_db", "slope_ratio"):
        assert each[name] == pytest.approx(found[name], abs=1e-3), name
    assert each["idd_ma"] == pytest.approx(found["idd_ma"], rel=1e-3)
