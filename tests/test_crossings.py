import itertools
import pathlib
import shutil
import tomllib

import pytest

from tiles.logamp.studies import crossings

SUPPLIES = {"sky130": (1.62, 1.98), "sg13g2": (1.08, 1.32)}


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_every_process_against_both_supplies_temperatures_and_every_passive(kit):
    found = crossings.corners(kit)
    assert len(found) == 60 and len({corner["name"] for corner in found}) == 60
    passive = "res" if kit == "sg13g2" else "cap"
    combinations = {(corner["process"], corner.get(passive, "typical"), corner["temp"], corner["vdd"])
                    for corner in found}
    expected = set(itertools.product(crossings.PROCESSES, crossings.PASSIVES[kit], (-40, 125), SUPPLIES[kit]))
    if kit == "sky130":
        expected = {(process, "typical" if res == "typical" else res, temp, vdd)
                    for process, res, temp, vdd in expected}
    assert combinations == expected


def test_sky130_passives_move_together_and_typical_names_none():
    for corner in crossings.corners("sky130"):
        assert corner.get("res") == corner.get("cap")
        assert ("res" in corner) == (not corner["name"].split("_")[1] == "typical")


def test_sg13g2_hbt_follows_the_process_as_in_the_locked_table():
    hbt = {corner["process"]: corner["hbt"] for corner in crossings.corners("sg13g2")}
    assert hbt == {"tt": "typ", "ss": "wcs", "ff": "bcs", "sf": "typ", "fs": "typ"}


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_configuration_includes_nothing_and_reads_back_with_the_locked_parameters(kit):
    read = tomllib.loads(crossings.configuration(kit))
    project = crossings.project(kit)
    assert "include" not in read and read["name"] == f"crossings_{kit}"
    assert read["kit"] == crossings.locked_limits(kit)["kit"] and read["kind"] == "analog"
    assert read["corner"] == crossings.corners(kit)
    assert all(corner["params"] == crossings.locked_parameters(kit) for corner in read["corner"])
    assert read["library"] == project["library"] and read["spice"] == project["spice"]
    assert read["bench"] == [bench for bench in project["bench"] if bench["name"] in ("core", "ac")]
    assert "spec" not in read and "fault" not in read


def test_configuration_of_chosen_crossings_with_other_bench_values():
    read = tomllib.loads(crossings.configuration("sky130", name="cm", include=["/tmp/x.spice"],
                                                 chosen=["ss_low_hot_low", "tt_typical_cold_high"]))
    assert read["name"] == "cm" and read["spice"]["include"] == ["/tmp/x.spice"]
    assert [corner["name"] for corner in read["corner"]] == ["tt_typical_cold_high", "ss_low_hot_low"]
    with pytest.raises(crossings.CrossingError, match="no crossing named tt_nokit"):
        crossings.configuration("sky130", chosen=["tt_nokit"])
    with pytest.raises(crossings.CrossingError, match="at all"):
        crossings.configuration("sky130", chosen=[])


def test_a_project_configuration_without_its_benches_fails(tmp_path):
    (tmp_path / "signoff").mkdir()
    shutil.copy("signoff/logamp_sky130.limits.toml", tmp_path / "signoff")
    with pytest.raises(crossings.CrossingError, match="no configuration"):
        crossings.configuration("sky130", tmp_path)
    text = pathlib.Path("signoff/logamp_sky130.toml").read_text()
    (tmp_path / "signoff" / "logamp_sky130.toml").write_text(text.replace('name = "ac"', 'name = "ac_short"'))
    with pytest.raises(crossings.CrossingError, match="one bench each of core, ac"):
        crossings.configuration("sky130", tmp_path)


def test_a_kit_without_crossings_fails():
    with pytest.raises(crossings.CrossingError, match="no crossings for kit nokit"):
        crossings.corners("nokit")


def test_missing_or_garbled_limits_fail(tmp_path):
    with pytest.raises(crossings.CrossingError, match="no locked limits"):
        crossings.corners("sky130", tmp_path)
    (tmp_path / "signoff").mkdir()
    path = tmp_path / "signoff" / "logamp_sky130.limits.toml"
    path.write_text("[[corner]\n")
    with pytest.raises(crossings.CrossingError, match="logamp_sky130.limits.toml"):
        crossings.corners("sky130", tmp_path)
    shutil.copy("signoff/logamp_sky130.limits.toml", path)
    path.write_text(path.read_text().replace('name = "tt"', 'name = "typical"'))
    with pytest.raises(crossings.CrossingError, match="no single tt corner"):
        crossings.corners("sky130", tmp_path)
    path.write_text(path.read_text().replace('name = "typical"', 'name = "tt"').replace(", vdd_max = 1.98}", "}", 1))
    with pytest.raises(crossings.CrossingError, match="no number vdd_max"):
        crossings.corners("sky130", tmp_path)


def test_command_writes_the_configuration(tmp_path):
    assert crossings.main(["--kit", "sg13g2", "--out", str(tmp_path)]) == 0
    assert tomllib.loads((tmp_path / "crossings_sg13g2.toml").read_text())["corner"] == crossings.corners("sg13g2")
    assert crossings.main(["--kit", "nokit", "--out", str(tmp_path)]) == 1


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_locked_tt_reads_the_corner_and_the_yield_row(kit):
    locked = crossings.locked_tt(kit)
    assert locked.vdd == pytest.approx(SUPPLIES[kit][0] / 0.9)
    assert locked.yield_vdd == SUPPLIES[kit][0]
    assert locked.samples == 40
    assert locked.parameters == crossings.locked_parameters(kit)


def test_locked_tt_without_its_corner_or_yield_row_fails(tmp_path):
    (tmp_path / "signoff").mkdir()
    path = tmp_path / "signoff" / "logamp_sky130.limits.toml"
    text = pathlib.Path("signoff/logamp_sky130.limits.toml").read_text()
    path.write_text(text.replace('name = "mc_yield"', 'name = "yield"'))
    with pytest.raises(crossings.CrossingError, match="0 mc_yield rows"):
        crossings.locked_tt("sky130", tmp_path)
    path.write_text(text.replace('name = "tt"', 'name = "typical"'))
    with pytest.raises(crossings.CrossingError, match="0 tt corners"):
        crossings.locked_tt("sky130", tmp_path)
    path.write_text(text.replace("samples = 40", "count = 40", 1))
    with pytest.raises(crossings.CrossingError, match="no 'samples'"):
        crossings.locked_tt("sky130", tmp_path)
