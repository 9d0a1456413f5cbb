import math
import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest
import stairs

from tiles import measure
from tiles.logamp import post
from tiles.logamp.circuit import Sizing
from tiles.logamp.theory import Law

DESIGNED = 12.5e-6 * 2600 * 2     # V on the core resistor: 12.5 uA through two 2.6 kOhm units
PARAMETERS = {"SIGNOFF_VIN_MIN": "0.005", "SIGNOFF_VIN_MAX": "0.5", "SIGNOFF_CONFORMITY_MAX_DB": "2.0"}


@pytest.fixture
def corner(monkeypatch):
    for name, value in PARAMETERS.items():
        monkeypatch.setenv(name, value)


def write_ramp(folder, end, low, operating, header="ramp_end ramp_low ramp_op"):
    (folder / "ramp.dat").write_text(f"{header}\n{end} {low} {operating}\n")


def write_law(folder, idd=None, spikes=None, moves=None):
    """Both polarities of the law's hard-limiter output into 1.3 kOhm, 41 levels a side and
    zero, as the core bench's staircase."""
    law = Law.centred(0.05, 100e-6)
    vin = 0.005 * 100 ** (np.arange(41) / 40)
    vout = (law.limited_output(vin) - law.limited_output(1e-9)) * 1300
    stairs.write(folder / "stair.dat", stairs.rows(*stairs.transfer(vin, vout, idd), moves, spikes))
    write_zero(folder, 1.5e-3)


def write_zero(folder, offset, gain=40.0, steps=3, text=None):
    """An offset search on a linear output gain*(vin + offset): Newton steps from zero input,
    the last landing on the crossing."""
    rows = []
    vin = 0.0
    for step in range(steps):
        vout = gain * (vin + offset) if step < steps - 1 else 0.0
        vin_row = vin if step < steps - 1 else -offset
        rows.append(f"{step} {vin_row:.9e} {vout:.9e} {gain:.9e}")
        vin = -offset
    text = text or "step vin vout gain\n" + "\n".join(rows) + "\n"
    (folder / "zero.dat").write_text(text)


def test_designed_core_voltage_from_the_sizing():
    assert post.core_volts(Sizing.load("sky130")) == pytest.approx(12.5e-6 * 2 * 2600, rel=1e-9)


@pytest.mark.parametrize("end, low", [(1.0, 1.0), (1.009, 0.991), (0.991, 1.009)])
def test_a_core_at_its_operating_point_has_started(end, low):
    operating = 0.065
    post.check_start({"ramp_end": end * operating, "ramp_low": low * operating, "ramp_op": operating}, DESIGNED)


@pytest.mark.parametrize("end, low, name", [(1.011, 1.0, "ramp_end"), (0.989, 1.0, "ramp_end"),
                                            (1.0, 0.989, "ramp_low"), (1.0, 1.011, "ramp_low")])
def test_a_ramp_just_off_the_operating_point_fails(end, low, name):
    operating = 0.065
    with pytest.raises(post.StartError, match=name):
        post.check_start({"ramp_end": end * operating, "ramp_low": low * operating, "ramp_op": operating},
                         DESIGNED)


def test_an_operating_point_just_under_the_floor_fails():
    operating = post.CORE_FLOOR * DESIGNED * 0.99
    with pytest.raises(post.StartError, match="under"):
        post.check_start({"ramp_end": operating, "ramp_low": operating, "ramp_op": operating}, DESIGNED)
    operating = post.CORE_FLOOR * DESIGNED * 1.01
    post.check_start({"ramp_end": operating, "ramp_low": operating, "ramp_op": operating}, DESIGNED)


def test_figures_of_a_started_core(tmp_path, corner):
    write_law(tmp_path)
    write_ramp(tmp_path, 0.065, 0.065, 0.065)
    figures = post.core(tmp_path, Sizing.load("sky130"))
    assert figures["slope_ratio"] == pytest.approx(1.0, abs=0.01)
    assert figures["conformity_db"] < 2.0 and figures["conformity_ok"] == 1
    assert figures["conformity_neg_db"] == pytest.approx(figures["conformity_db"], rel=1e-6)
    assert figures["vos_mv"] == pytest.approx(1.5, abs=1e-6)


# SUPPLY CURRENT AND SETTLING
@pytest.mark.parametrize("largest", [0, 40, 41, 82])
def test_supply_current_is_the_largest_at_a_level_end(tmp_path, corner, largest):
    idd = np.full(83, 1.30)
    idd[largest] = 1.40
    idd[(largest + 20) % 83] = 1.35
    write_law(tmp_path, idd=idd)
    write_ramp(tmp_path, 0.065, 0.065, 0.065)
    assert post.core(tmp_path, Sizing.load("sky130"))["idd_ma"] == pytest.approx(1.40, abs=1e-9)


@pytest.mark.parametrize("header", ["time vin vout idd", "time level vin vout", "time level vin vout idd extra"])
def test_a_staircase_file_without_its_columns_fails(tmp_path, corner, capsys, header):
    write_law(tmp_path)
    write_ramp(tmp_path, 0.065, 0.065, 0.065)
    path = tmp_path / "stair.dat"
    path.write_text(f" {header}\n" + path.read_text().split("\n", 1)[1])
    assert post.main(["core", "--kit", "sky130", "--folder", str(tmp_path)]) == 1
    assert "stair.dat" in capsys.readouterr().err


def test_supply_current_on_an_edge_is_left_out(tmp_path, corner):
    spikes = np.zeros(83)
    spikes[30] = 0.5
    write_law(tmp_path, spikes=spikes)
    write_ramp(tmp_path, 0.065, 0.065, 0.065)
    assert post.core(tmp_path, Sizing.load("sky130"))["idd_ma"] == pytest.approx(1.3, abs=1e-9)


@pytest.mark.parametrize("share, fails", [(1.01, True), (0.99, False)])
def test_a_level_still_moving_past_the_settling_bound_fails(tmp_path, corner, capsys, share, fails):
    moves = np.zeros(83)
    moves[60] = share * post.SETTLED_DB * Sizing.load("sky130").designed_slope()
    write_law(tmp_path, moves=moves)
    write_ramp(tmp_path, 0.065, 0.065, 0.065)
    assert post.main(["core", "--kit", "sky130", "--folder", str(tmp_path)]) == int(fails)
    assert ("level 19 has not settled" in capsys.readouterr().err) == fails


def test_a_dead_core_prints_a_failing_conformity(tmp_path, corner, capsys):
    write_law(tmp_path)
    write_ramp(tmp_path, 1e-7, 1e-7, 0.065)
    figures = post.core(tmp_path, Sizing.load("sky130"))
    assert figures["conformity_db"] == post.DEAD_CORE_DB and figures["conformity_ok"] == 0
    assert "vos_mv" not in figures
    assert "did not reach" not in capsys.readouterr().out


@pytest.mark.parametrize("text", ["", "ramp_end ramp_low ramp_op\n", "ramp_end ramp_low\n1 2\n",
                                  "ramp_end ramp_low ramp_op\n1 x 3\n", "ramp_end ramp_low ramp_op\n1 2\n",
                                  "ramp_end ramp_low ramp_op\n0.065 nan 0.065\n"])
def test_a_garbled_ramp_file_fails(tmp_path, corner, text):
    write_law(tmp_path)
    (tmp_path / "ramp.dat").write_text(text)
    assert post.main(["core", "--kit", "sky130", "--folder", str(tmp_path)]) == 1


def test_missing_files_fail(tmp_path, corner, capsys):
    assert post.main(["core", "--kit", "sky130", "--folder", str(tmp_path)]) == 1
    assert "no ramp file" in capsys.readouterr().err
    write_ramp(tmp_path, 0.065, 0.065, 0.065)
    assert post.main(["core", "--kit", "sky130", "--folder", str(tmp_path)]) == 1
    assert "stair.dat: no data file" in capsys.readouterr().err
    write_law(tmp_path)
    (tmp_path / "zero.dat").unlink()
    assert post.main(["core", "--kit", "sky130", "--folder", str(tmp_path)]) == 1
    assert "zero.dat: no data file" in capsys.readouterr().err


# OFFSET AT ZERO INPUT
@pytest.mark.parametrize("offset", [1.5e-3, -1.5e-3, 0.0, 49.9e-3])
def test_offset_is_minus_the_zero_crossing(tmp_path, corner, offset):
    write_law(tmp_path)
    write_ramp(tmp_path, 0.065, 0.065, 0.065)
    write_zero(tmp_path, offset)
    assert post.core(tmp_path, Sizing.load("sky130"))["vos_mv"] == pytest.approx(offset * 1e3, abs=1e-6)


def test_the_last_step_corrects_by_its_output_over_its_gain():
    # crossing at vin - vout/gain = 1e-3 - 2e-6/20 = 0.9999 mV
    assert measure.zero_crossing([0.0, 1e-3], [-0.02, 2e-6], [20.0, 20.0]) == pytest.approx(0.9999e-3)
    assert measure.offset_mv([0.0, 1e-3], [-0.02, 2e-6], [20.0, 20.0]) == pytest.approx(-0.9999)


@pytest.mark.parametrize("vout, fails", [(2.0e-6 * 1.01, True), (2.0e-6 * 0.99, False),
                                         (-2.0e-6 * 1.01, True), (-2.0e-6 * 0.99, False)])
def test_a_last_step_just_past_the_tolerance_fails(vout, fails):
    """The search must end with a step of at most 0.1 uV: 2 uV over a gain of 20."""
    if fails:
        with pytest.raises(measure.MeasureError, match="stopped after 2 steps"):
            measure.zero_crossing([0.0, 1e-3], [-0.02, vout], [20.0, 20.0])
    else:
        measure.zero_crossing([0.0, 1e-3], [-0.02, vout], [20.0, 20.0])


def test_an_unfinished_search_fails_the_post(tmp_path, corner, capsys):
    write_law(tmp_path)
    write_ramp(tmp_path, 0.065, 0.065, 0.065)
    write_zero(tmp_path, 0.0, text="step vin vout gain\n0 0 1e-3 20\n")
    assert post.main(["core", "--kit", "sky130", "--folder", str(tmp_path)]) == 1
    assert "stopped after 1 steps" in capsys.readouterr().err


@pytest.mark.parametrize("gain", [-40.0, 0.0])
def test_an_output_that_does_not_rise_fails(tmp_path, corner, capsys, gain):
    write_law(tmp_path)
    write_ramp(tmp_path, 0.065, 0.065, 0.065)
    write_zero(tmp_path, 1e-3, gain=gain, steps=1, text=f"step vin vout gain\n0 0 0 {gain}\n")
    assert post.main(["core", "--kit", "sky130", "--folder", str(tmp_path)]) == 1
    assert "does not rise" in capsys.readouterr().err


def test_an_empty_or_uneven_search_fails():
    with pytest.raises(measure.MeasureError, match="at least one step"):
        measure.zero_crossing([], [], [])
    with pytest.raises(measure.MeasureError, match="at least one step"):
        measure.zero_crossing([0.0, 1e-3], [0.0], [20.0, 20.0])


@pytest.mark.parametrize("text", ["", "step vin vout\n0 0.0 0.0\n", "step vin vout gain\n0 0.0 x 20\n",
                                  "step vin vout gain\n0 0.0 0.0 nan\n", "step vin vout gain\n"])
def test_a_garbled_offset_search_fails(tmp_path, corner, text):
    write_law(tmp_path)
    write_ramp(tmp_path, 0.065, 0.065, 0.065)
    write_zero(tmp_path, 0.0, text=text or " ")
    assert post.main(["core", "--kit", "sky130", "--folder", str(tmp_path)]) == 1


def test_a_kit_without_sizing_fails(tmp_path, corner, capsys):
    write_law(tmp_path)
    write_ramp(tmp_path, 0.065, 0.065, 0.065)
    assert post.main(["core", "--kit", "nokit", "--folder", str(tmp_path)]) == 1
    assert "no sizing file" in capsys.readouterr().err


def test_command_line_prints_every_figure(tmp_path, corner, capsys):
    write_law(tmp_path)
    write_ramp(tmp_path, 0.065, 0.065, 0.065)
    assert post.main(["core", "--kit", "sky130", "--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"slope_ratio", "slope_mv_db", "conformity_db", "conformity_ok", "conformity_neg_db",
                            "idd_ma", "vos_mv"}
    assert all(math.isfinite(float(value)) for value in printed.values())


def test_no_folder_and_no_signoff_dir_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["core", "--kit", "sky130"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# AC BENCH
AC_CASES = pathlib.Path(__file__).parent / "cases" / "ac"
F_PHASE = 100e6


def degrees(pole):
    return math.degrees(math.atan(F_PHASE / pole))


# the worse level: a 120 MHz output pole, and paths 3 and 4 carrying with poles at 300 and 900 MHz
WORST_BANDWIDTH_MHZ = 120
WORST_SPREAD_DEG = degrees(300e6) - degrees(900e6)


@pytest.fixture
def ac_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_F_PHASE", str(F_PHASE))


def run_ac(folder):
    return post.main(["ac", "--kit", "sky130", "--folder", str(folder)])


def failed(capsys):
    """No figure printed, and the error line last."""
    out = capsys.readouterr()
    return out.out == "" and out.err.splitlines()[-1].startswith("post: ")


def test_levels_and_followers_of_a_case():
    """Case written by tests/cases/ac/generate.py."""
    levels = post.ac_levels(AC_CASES / "worse_first")
    assert [level[0] for level in levels] == [0.0, 5e-3]
    assert post.followers(AC_CASES / "worse_first") == pytest.approx([0.848, 0.849, 0.850, 0.851])


@pytest.mark.parametrize("case", ["worse_first", "worse_last", "split"])
def test_worst_level_is_picked_in_either_order(case):
    """Cases written by tests/cases/ac/generate.py. The split case holds the lower bandwidth at
    level 0 and the larger spread at level 1."""
    figures = post.ac(AC_CASES / case, Sizing.load("sky130"), F_PHASE)
    assert figures["bw_mhz"] == pytest.approx(WORST_BANDWIDTH_MHZ, rel=0.02)
    assert figures["phase_mismatch_deg"] == pytest.approx(WORST_SPREAD_DEG, abs=0.05)


def test_command_line_prints_both_ac_figures(ac_corner, capsys):
    """Case written by tests/cases/ac/generate.py."""
    assert run_ac(AC_CASES / "worse_first") == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"bw_mhz", "phase_mismatch_deg"}
    assert float(printed["bw_mhz"]) == pytest.approx(WORST_BANDWIDTH_MHZ, rel=0.02)


@pytest.mark.parametrize("case, message", [
    ("flat", "never falls 3 dB"),
    ("missing_level", "ac_1.dat: no data file"),
    ("garbled_row", "ac_1.dat:21: unreadable row"),
    ("missing_column", "no column t4_re"),
    ("no_cm", "cm.dat: no data file"),
    ("count_text", "positive count"),
    ("count_zero", "positive count"),
])
def test_unusable_ac_case_fails(ac_corner, capsys, case, message):
    """Cases written by tests/cases/ac/generate.py. In the flat case level 1 never falls 3 dB."""
    assert run_ac(AC_CASES / case) == 1
    out = capsys.readouterr()
    assert out.out == ""
    assert out.err.splitlines()[-1].startswith("post: ") and message in out.err


@pytest.mark.parametrize("count", [
    "", "-1", "1 2",
    "2.5",
    "inf",
])
def test_unusable_level_count_fails(tmp_path, ac_corner, capsys, count):
    """Copies the case written by tests/cases/ac/generate.py with another count."""
    folder = shutil.copytree(AC_CASES / "worse_first", tmp_path / "case")
    (folder / "ac_levels.dat").write_text(count + "\n")
    assert run_ac(folder) == 1
    assert failed(capsys)


def test_path_without_signal_is_left_out():
    """Case written by tests/cases/ac/generate.py: the better level, with no signal on path 1.
    Paths 2 to 4 carry, with poles at 400, 500 and 600 MHz."""
    figures = post.ac(AC_CASES / "silent_path", Sizing.load("sky130"), F_PHASE)
    assert figures["phase_mismatch_deg"] == pytest.approx(degrees(400e6) - degrees(600e6), abs=0.05)


@pytest.mark.parametrize("environment", [{}, {"SIGNOFF_F_PHASE": "3e9"}, {"SIGNOFF_F_PHASE": "fast"}])
def test_phase_frequency_missing_or_outside_the_sweep_fails(monkeypatch, capsys, environment):
    monkeypatch.delenv("SIGNOFF_F_PHASE", raising=False)
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    assert run_ac(AC_CASES / "worse_first") == 1
    assert failed(capsys)


def test_ac_command_exit_status():
    """Cases written by tests/cases/ac/generate.py."""
    command = [sys.executable, "-m", "tiles.logamp.post", "ac", "--kit", "sky130", "--folder"]
    environment = {**os.environ, "SIGNOFF_F_PHASE": str(F_PHASE)}
    done = subprocess.run(command + [str(AC_CASES / "worse_first")], capture_output=True, text=True,
                          env=environment)
    assert done.returncode == 0 and "phase_mismatch_deg = " in done.stdout
    done = subprocess.run(command + [str(AC_CASES / "flat")], capture_output=True, text=True, env=environment)
    assert done.returncode == 1 and done.stdout == ""
    assert "post: " in done.stderr
