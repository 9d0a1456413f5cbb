import math

import numpy as np
import pytest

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


def write_law(folder):
    """Both polarities of the law's hard-limiter output into 1.3 kOhm, 41 points a side."""
    law = Law.centred(0.05, 100e-6)
    vin = 0.005 * 100 ** (np.arange(41) / 40)
    vout = (law.limited_output(vin) - law.limited_output(1e-9)) * 1300
    rows = [(-v, -o) for v, o in zip(vin[::-1], vout[::-1])] + list(zip(vin, vout))
    text = "v-sweep vin vout\n" + "".join(f"{i} {v:.9e} {o:.9e}\n" for i, (v, o) in enumerate(rows))
    (folder / "core.dat").write_text(text)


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


def test_a_dead_core_prints_a_failing_conformity(tmp_path, corner, capsys):
    write_law(tmp_path)
    write_ramp(tmp_path, 1e-7, 1e-7, 0.065)
    figures = post.core(tmp_path, Sizing.load("sky130"))
    assert figures["conformity_db"] == post.DEAD_CORE_DB and figures["conformity_ok"] == 0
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
    assert "no data file" in capsys.readouterr().err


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
    assert set(printed) == {"slope_ratio", "slope_mv_db", "conformity_db", "conformity_ok", "conformity_neg_db"}
    assert all(math.isfinite(float(value)) for value in printed.values())


def test_no_folder_and_no_signoff_dir_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["core", "--kit", "sky130"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
