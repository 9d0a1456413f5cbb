import json
import math
import pathlib
import shutil

import pytest

from tiles.logamp import allowance, circuit, post
from tiles.logamp.circuit import Sizing
from tiles.logamp.studies import cells, crossings_study
from tiles.logamp.studies import sensitivity as study

ROOT = pathlib.Path(__file__).resolve().parent.parent
AC_CASES = ROOT / "tests" / "cases" / "ac"
F_PHASE = 100e6
KITS = ("sky130", "sg13g2")
ERRORS = (study.SensitivityError, cells.CellError, allowance.AllowanceError, crossings_study.StudyError)


def schematic(folder):
    return (folder / "spice" / "logamp.spice").read_text()


def tail_nets(kit_name):
    return allowance.node_classes(circuit.logamp(Sizing.load(kit_name)))["tails"]


@pytest.fixture(params=KITS)
def netlists(request):
    return request.getfixturevalue(f"logamp_{request.param}"), request.param


# TAIL NODES
def test_three_degenerated_paths_on_both_kits():
    for kit_name in KITS:
        paths = study.degenerated_paths(tail_nets(kit_name))
        assert paths == {1: ["ts1p1a", "ts1p1b", "ts2p1a", "ts2p1b"],
                         2: ["ts1p2a", "ts1p2b", "ts2p2a", "ts2p2b"],
                         3: ["ts2p3a", "ts2p3b"]}


@pytest.mark.parametrize("nets, message", [
    (["ts1p1a", "ts1p1b", "tail1"], "not named"),
    (["ts1p1a", "ts1p1b", "ts2p1a"], "ts2p1"),
    (["ts1p1a", "ts1p1a"], "ts1p1"),
    ([], "no degenerated tail"),
])
def test_garbled_tail_nets_fail(nets, message):
    with pytest.raises(study.SensitivityError, match=message):
        study.degenerated_paths(nets)


# COPIES
def test_copies_carry_probes_on_exactly_the_chosen_nodes(netlists, tmp_path):
    folder, kit_name = netlists
    text = schematic(folder)
    paths = study.degenerated_paths(tail_nets(kit_name))
    views = study.planned_views(paths)
    assert len(views) == 1 + len(paths) * (len(study.TAIL_FF) - 1) + len(study.OUTPUT_FF) - 1
    written = study.write_copies(text, views, tmp_path, folder)
    for name, farads in views.items():
        copy = (written[name] / "spice" / "logamp.spice").read_text()
        found = study.probe_capacitors(copy)
        assert sorted(found) == sorted(farads)
        assert all(found[net] == pytest.approx(farads[net], rel=1e-6) for net in farads)
        assert (written[name] / "spice" / "logamp_bench.spice").is_file()
    assert study.probe_capacitors(schematic(written["bare"])) == {}
    assert sorted(study.probe_capacitors(schematic(written["path3_25ff"]))) == ["ts2p3a", "ts2p3b"]
    assert sorted(study.probe_capacitors(schematic(written["outputs_100ff"]))) == ["voutn", "voutp"]
    assert study.probe_capacitors(schematic(written["path1_5ff"]))["ts2p1b"] == pytest.approx(5e-15)


def damaged(text, kind):
    lines = text.splitlines()
    if kind == "elsewhere":
        index = next(i for i, line in enumerate(lines) if line.startswith(allowance.PROBE))
        lines.insert(index, f"{allowance.PROBE}_ts1p1a ts1p1a 0 2.5e-14")
    elif kind == "missing":
        lines = [line for line in lines if not line.startswith(f"{allowance.PROBE}_ts2p3b")]
    elif kind == "value":
        lines = [line.replace("2.5e-14", "2.6e-14") if line.startswith(f"{allowance.PROBE}_ts2p3b") else line
                 for line in lines]
    elif kind == "outside":
        probe = next(line for line in lines if line.startswith(f"{allowance.PROBE}_ts2p3b"))
        lines = [line for line in lines if line != probe]
        first = next(i for i, line in enumerate(lines) if line.startswith(".ends"))
        lines.insert(first, probe)
    elif kind == "changed":
        index = next(i for i, line in enumerate(lines) if line.startswith("Xs2p3a "))
        lines[index] = lines[index].replace("ts2p3a", "ts2p3b")
    elif kind == "garbled":
        lines = [line.replace(" 0 2.5e-14", " 0 lots") if line.startswith(f"{allowance.PROBE}_ts2p3b") else line
                 for line in lines]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("kind, message", [
    ("elsewhere", "probe capacitors on"),
    ("missing", "probe capacitors on"),
    ("value", "not the values"),
    ("outside", "differs|outside"),
    ("changed", "more than its probe"),
    ("garbled", "unreadable probe"),
])
def test_a_copy_with_a_stray_or_missing_probe_fails(logamp_sky130, kind, message):
    text = schematic(logamp_sky130)
    farads = {"ts2p3a": 25e-15, "ts2p3b": 25e-15}
    copy = allowance.with_capacitors(text, farads)
    assert study.checked_copy(text, copy, farads) == pytest.approx(farads)
    with pytest.raises(ERRORS, match=message):
        study.checked_copy(text, damaged(copy, kind), farads)


def test_a_schematic_that_already_holds_a_probe_fails(logamp_sky130):
    text = allowance.with_capacitors(schematic(logamp_sky130), {"voutp": 1e-15})
    with pytest.raises(study.SensitivityError, match="schematic itself"):
        study.checked_copy(text, text, {})


# SLOPES AND THE MOST SENSITIVE PATH
def test_slope_over_the_points_up_to_ten_ff():
    points = [(0.0, 1.0), (5.0, 2.0), (10.0, 3.0), (25.0, 50.0), (50.0, -40.0)]
    assert study.per_ff(points) == pytest.approx(0.2)
    assert study.per_ff(list(reversed(points))) == pytest.approx(0.2)


def test_slope_is_a_least_squares_fit_in_either_order():
    # 0, 5 and 10 fF at 0, 1 and 4 deg: mean 5 fF and 5/3 deg, slope (-5 x -5/3 + 5 x 7/3) / 50 = 0.4
    points = [(0.0, 0.0), (5.0, 1.0), (10.0, 4.0)]
    assert study.per_ff(points) == pytest.approx(0.4)
    assert study.per_ff(points[::-1]) == pytest.approx(0.4)
    assert study.per_ff([(0.0, 4.0), (5.0, 1.0), (10.0, 0.0)]) == pytest.approx(-0.4)


def test_a_point_just_past_ten_ff_is_left_out():
    assert study.per_ff([(0.0, 0.0), (10.0, 1.0), (10.001, 100.0)]) == pytest.approx(0.1)
    with pytest.raises(study.SensitivityError, match="two capacitances"):
        study.per_ff([(0.0, 0.0), (10.001, 1.0)])


@pytest.mark.parametrize("points", [[], [(0.0, 1.0)], [(5.0, 1.0), (5.0, 2.0)], [(0.0, 1.0), (5.0, math.nan)]])
def test_a_slope_without_two_good_points_fails(points):
    with pytest.raises(study.SensitivityError):
        study.per_ff(points)


def test_a_tables_slopes_name_the_loaded_path():
    rows = [{"added_ff": added, "phases_deg": {"1": -28.0, "2": -27.0 + 0.2 * added, "3": -29.0 + 0.01 * added}}
            for added in study.TAIL_FF]
    found = study.slopes(rows, 2)
    assert found["own_deg_per_ff"] == pytest.approx(0.2)
    assert found["phases_deg_per_ff"] == pytest.approx({"1": 0.0, "2": 0.2, "3": 0.01})


@pytest.mark.parametrize("slopes, path", [
    ({"1": 0.49, "2": 0.21, "3": 0.10}, "1"),
    ({"1": 0.10, "2": 0.21, "3": 0.49}, "3"),
    ({"1": 0.20, "2": -0.30}, "2"),
    ({"1": -0.30, "2": 0.20}, "1"),
])
def test_the_most_sensitive_path_in_either_order(slopes, path):
    assert study.most_sensitive(slopes) == path


@pytest.mark.parametrize("slopes", [{}, {"1": math.nan, "2": 0.1}])
def test_no_most_sensitive_path_without_slopes(slopes):
    with pytest.raises(study.SensitivityError):
        study.most_sensitive(slopes)


# CORNERS
def cells_root(tmp_path, kit_name, figures):
    """A root with the project's signoff files and a cells study's results of these figures."""
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    results = tmp_path / cells.RESULTS / f"{kit_name}.json"
    results.parent.mkdir(parents=True)
    results.write_text(json.dumps({"figures": {"schematic": figures}}))
    return tmp_path


def figures(bandwidths, phases):
    return {name: {"bw_mhz": bandwidth, "phase_mismatch_deg": phase}
            for name, bandwidth, phase in zip(("tt", "ss_hot_low", "ff_cold_high"), bandwidths, phases)}


@pytest.mark.parametrize("bandwidths, phases, expected", [
    ((150.0, 127.0, 181.0), (3.6, 2.8, 4.2), [("tt", ["tt"]), ("ss_hot_low", ["bandwidth-worst"]),
                                              ("ff_cold_high", ["phase-worst"])]),
    ((150.0, 181.0, 127.0), (3.6, 4.2, 2.8), [("tt", ["tt"]), ("ff_cold_high", ["bandwidth-worst"]),
                                              ("ss_hot_low", ["phase-worst"])]),
    ((150.0, 127.0, 181.0), (3.6, 4.2, 2.8), [("tt", ["tt"]), ("ss_hot_low", ["bandwidth-worst", "phase-worst"])]),
    ((120.0, 127.0, 181.0), (5.0, 4.2, 2.8), [("tt", ["tt", "bandwidth-worst", "phase-worst"])]),
])
def test_worst_corners_in_either_order(tmp_path, bandwidths, phases, expected):
    root = cells_root(tmp_path, "sky130", figures(bandwidths, phases))
    chosen = study.chosen_corners("sky130", root)
    assert [(table["name"], roles) for table, roles in chosen] == expected
    assert all(table["params"]["f_phase"] == F_PHASE for table, _ in chosen)


def test_a_worst_corner_outside_the_configuration_fails(tmp_path):
    found = figures((150.0, 127.0, 181.0), (3.6, 2.8, 4.2))
    found["gone_corner"] = {"bw_mhz": 90.0, "phase_mismatch_deg": 1.0}
    root = cells_root(tmp_path, "sky130", found)
    with pytest.raises(study.SensitivityError, match="gone_corner"):
        study.chosen_corners("sky130", root)


@pytest.mark.parametrize("text, message", [
    (None, "no results"),
    ("{", "Expecting"),
    (json.dumps({"figures": {}}), "no figures"),
    (json.dumps({"figures": {"schematic": {"tt": {"bw_mhz": 150.0}}}}), "phase_mismatch_deg"),
])
def test_missing_or_garbled_cells_results_fail(tmp_path, text, message):
    root = cells_root(tmp_path, "sky130", {})
    results = root / cells.RESULTS / "sky130.json"
    if text is None:
        results.unlink()
    else:
        results.write_text(text)
    with pytest.raises(ERRORS, match=message):
        study.chosen_corners("sky130", root)


def test_cells_results_without_inputs_fail(tmp_path):
    root = cells_root(tmp_path, "sky130", figures((150.0, 127.0, 181.0), (3.6, 2.8, 4.2)))
    with pytest.raises(study.SensitivityError, match="record no inputs"):
        study.stale_cells("sky130", root)


def inputs_root(tmp_path, kit_name):
    """A root with today's inputs of the study and cells results that record their hashes."""
    root = cells_root(tmp_path, kit_name, figures((150.0, 127.0, 181.0), (3.6, 2.8, 4.2)))
    for pattern in study.INPUTS:
        path = pattern.format(kit=kit_name)
        (root / path).parent.mkdir(parents=True, exist_ok=True)
        if not (root / path).exists():
            shutil.copy(ROOT / path, root / path)
    results = root / cells.RESULTS / f"{kit_name}.json"
    recorded = json.loads(results.read_text())
    recorded["inputs"] = {**study.inputs(kit_name, root), "benches/core.sp": "another"}
    results.write_text(json.dumps(recorded))
    return root


def test_cells_results_of_todays_inputs_are_not_stale(tmp_path):
    # the core bench sets no AC figure, so its hash is not compared
    assert study.stale_cells("sky130", inputs_root(tmp_path, "sky130")) == []


@pytest.mark.parametrize("changed", ["build/sky130/spice/logamp.spice", "benches/ac.sp"])
def test_cells_results_older_than_an_input_are_stale(tmp_path, changed):
    root = inputs_root(tmp_path, "sky130")
    with open(root / changed, "a") as file:
        file.write("* one more line\n")
    assert study.stale_cells("sky130", root) == [changed]


def test_cells_results_that_leave_out_an_input_are_stale(tmp_path):
    root = inputs_root(tmp_path, "sky130")
    results = root / cells.RESULTS / "sky130.json"
    recorded = json.loads(results.read_text())
    del recorded["inputs"]["tiles/logamp/post.py"]
    results.write_text(json.dumps(recorded))
    assert study.stale_cells("sky130", root) == ["tiles/logamp/post.py"]


def test_a_missing_input_fails(tmp_path):
    root = inputs_root(tmp_path, "sky130")
    (root / "benches" / "ac.sp").unlink()
    with pytest.raises(study.SensitivityError, match="no input .*ac.sp"):
        study.stale_cells("sky130", root)


def test_the_command_line_fails_with_a_message_without_cells_results(tmp_path, monkeypatch, capsys):
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    shutil.copytree(ROOT / "sizing", tmp_path / "sizing")
    monkeypatch.chdir(tmp_path)
    assert study.main(["--kit", "sky130", "--out", str(tmp_path / "out"), "--jobs", "1"]) == 1
    assert "sensitivity: no results" in capsys.readouterr().err
    assert not (tmp_path / cells.RESULTS / "sky130_sensitivity.json").exists()


# ONE RUN'S FOLDER
def printed(folder):
    return post.ac(folder, Sizing.load("sky130"), F_PHASE)


@pytest.mark.parametrize("case", ["worse_first", "worse_last"])
def test_a_run_read_from_its_folder(case, capsys):
    """Cases written by tests/cases/ac/generate.py: the zero level carries paths 3 and 4, and
    path k's phase there is -atan(100 MHz / its pole)."""
    folder = AC_CASES / case
    figures = printed(folder)
    run = study.read_run(folder, "sky130", F_PHASE, figures)
    poles = (20e6, 30e6, 300e6, 900e6)
    assert run["phases_deg"] == pytest.approx(
        {str(path): -math.degrees(math.atan(F_PHASE / pole)) for path, pole in enumerate(poles, start=1)}, abs=0.2)
    assert run["phase_mismatch_deg"] == figures["phase_mismatch_deg"]
    assert run["spread"]["spread_deg"] == pytest.approx(figures["phase_mismatch_deg"], abs=1e-9)


@pytest.mark.parametrize("figure, step, fails", [
    ("phase_mismatch_deg", 0.0099, False), ("phase_mismatch_deg", 0.0125, True),
    ("bw_mhz", 0.0099, False), ("bw_mhz", 0.03, True),
])
def test_a_folder_that_is_not_the_printed_run_fails(figure, step, fails, capsys):
    folder = AC_CASES / "worse_first"
    figures = printed(folder)
    figures[figure] += step
    if fails:
        with pytest.raises(study.SensitivityError, match=figure):
            study.read_run(folder, "sky130", F_PHASE, figures)
    else:
        study.read_run(folder, "sky130", F_PHASE, figures)


def test_a_printout_without_a_figure_fails(capsys):
    figures = printed(AC_CASES / "worse_first")
    del figures["bw_mhz"]
    with pytest.raises(study.SensitivityError, match="printed no bw_mhz"):
        study.read_run(AC_CASES / "worse_first", "sky130", F_PHASE, figures)


@pytest.mark.parametrize("case, message", [
    ("garbled_row", "garbled_row"),
    ("missing_level", "missing_level"),
    ("no_cm", "cm.dat"),
    ("silent_path", "0 levels at 0 mV"),
    ("no_such_folder", "no run folder"),
])
def test_a_garbled_or_missing_folder_fails(case, message):
    with pytest.raises(ERRORS, match=message):
        study.read_run(AC_CASES / case, "sky130", F_PHASE, {"bw_mhz": 150.0, "phase_mismatch_deg": 3.0})


def test_a_run_that_stops_fails_the_study():
    text = "ac tt: the post of bench ac exited with 1: post: no ac_levels.dat\nac ss_hot_low: bw_mhz=127.6, " \
           "phase_mismatch_deg=2.79\n"
    with pytest.raises(cells.CellError, match="1 runs gave no figures: ac at tt"):
        cells.figures_of(text, ["tt", "ss_hot_low"], ("ac",), 1, "sim.out")


# THE COMMITTED RESULTS
@pytest.mark.parametrize("kit_name", KITS)
def test_the_results_hold_every_table(kit_name):
    results = study.read_results(kit_name, ROOT)
    assert results["generated_by"].startswith(f"python3 -m tiles.logamp.studies.sensitivity --kit {kit_name}")
    assert sorted(role for corner in results["corners"] for role in corner["roles"]) == \
        ["bandwidth-worst", "phase-worst", "tt"]
    names = [corner["name"] for corner in results["corners"]]
    assert names[0] == "tt"
    for name in names:
        assert sorted(results["tails"][name]) == ["1", "2", "3"]
        for path, rows in results["tails"][name].items():
            assert [row["added_ff"] for row in rows] == list(study.TAIL_FF)
            assert all(sorted(row["phases_deg"]) == ["1", "2", "3", "4"] for row in rows)
            own = study.per_ff([(row["added_ff"], row["phases_deg"][path]) for row in rows])
            assert results["per_ff"][name][path]["own_deg_per_ff"] == pytest.approx(own)
            # the bare schematic serves every table's first row
            assert rows[0]["phases_deg"] == results["tails"][name]["1"][0]["phases_deg"]
        assert [row["added_ff"] for row in results["outputs"][name]] == list(study.OUTPUT_FF)
        assert results["outputs"][name][0]["bw_mhz"] == results["tails"][name]["1"][0]["bw_mhz"]


@pytest.mark.parametrize("kit_name", KITS)
def test_the_results_are_of_todays_inputs(kit_name):
    assert study.read_results(kit_name, ROOT)["inputs"] == study.inputs(kit_name, ROOT)


@pytest.mark.parametrize("kit_name", KITS)
def test_more_output_capacitance_never_widens_the_bandwidth(kit_name):
    results = study.read_results(kit_name, ROOT)
    for rows in results["outputs"].values():
        bandwidths = [row["bw_mhz"] for row in rows]
        assert bandwidths == sorted(bandwidths, reverse=True)


# HAND CALCULATION
def stage_lead_deg(added):
    """Phase lead at 100 MHz of SKY130's degenerated second stage of path 3 (Xs2p3a, Xs2p3b) at
    tt, with `added` F on each tail node.

    Half circuit: each source node sees R/2 to the degeneration resistor's midpoint, C to ground
    and the input devices' C_gs to the gate. Both input devices (XA, XB) of a half are in
    parallel. With g_mb and C_gs, KCL at the source node gives
        G_m(s) = g_m (1 + s tau_z) / (1 + (g_m + g_mb) R/2) / (1 + s tau_p)
        tau_z = (C - (g_mb / g_m) C_gs) R/2
        tau_p = (C + C_gs) R/2 / (1 + (g_m + g_mb) R/2)
    so the lead is atan(w tau_z) - atan(w tau_p).
    """
    # R: 3 units of res_high_po_1p41, l = 10.08 um, each rcon + l x rsheet = 254.77 + 10.08 x
    # 230.05 = 2573.67 ohm (tc1 at 27 C against 30 C moves it 0.15 %); R = 7721.0, R/2 = 3860.5 ohm
    half_r = 3 * (254.77 + 10.08 * 230.05) / 2

    # an ngspice op of the AC bench at tt and zero input on the schematic, each half's XA and XB
    # (m = 2 each): id 25.42 uA, gm 0.363823 mS, gmbs 0.0594547 mS, intrinsic cgs 15.9032 fF and
    # overlap cgso 1.72419 fF a device. Per half: g_m = 0.727646 mS, g_mb = 0.118909 mS,
    # C_gs = 35.2548 fF; (g_m + g_mb) R/2 = 3.2681, g_mb/g_m = 0.16342
    gm = 2 * 0.363823e-3
    gmb = 2 * 0.0594547e-3
    cgs = 2 * (15.9032e-15 + 1.72419e-15)

    # C on ts2p3a from the same op, in fF:
    #   input devices' source junctions capbs 2 x 2.090 and intrinsic csb 2 x 1.540   7.260
    #   dummies XD1, XD2 (gate and source on the tail): cgb 2 x 5.080,
    #   capbs 3.355 + 2.090, gate-drain overlap 2 x 1.724 to p3n, taken to ground     19.053
    #   tail capacitor Xcts2p3 XA: cgg 3.452 and overlaps 2 x 0.074                    3.600
    #   bias mirror Xbias3 d1 (m = 8): capbd 8.362 and cgdo 6.897                     15.259
    #   resistor: the tail end's 1.976 (crpf 0.106 fF/um^2 over 14.24 x 1.41 um and
    #   crpfsw 0.0583 fF/um over 31.3 um, halved) and the next node's 3.95 at a third
    #   of the tail's swing                                                           3.294
    #   total                                                                        48.466
    c_tail = 48.466e-15 + added
    w = 2 * math.pi * F_PHASE
    tau_z = (c_tail - gmb / gm * cgs) * half_r
    tau_p = (c_tail + cgs) * half_r / (1 + (gm + gmb) * half_r)
    return math.degrees(math.atan(w * tau_z) - math.atan(w * tau_p))


def test_a_degenerated_stage_by_hand():
    # 0 fF: w tau_z = 6.2832e8 x 42.71 fF x 3860.5 = 0.10359, atan 5.914 deg; w tau_p = 6.2832e8
    # x 83.72 fF x 3860.5 / 4.2681 = 0.04758, atan 2.724 deg; lead 3.190 deg.
    # 10 fF: 0.12784, 7.285 deg against 0.05326, 3.049 deg; lead 4.236 deg.
    # 25 fF: 0.16423, 9.326 deg against 0.06179, 3.536 deg; lead 5.791 deg.
    # So 25 fF on both tails of path 3 leads its phase by 2.601 deg, and the first 10 fF by
    # 0.105 deg a fF.
    assert stage_lead_deg(0.0) == pytest.approx(3.190, abs=0.005)
    assert stage_lead_deg(25e-15) == pytest.approx(5.791, abs=0.005)
    by_hand = stage_lead_deg(25e-15) - stage_lead_deg(0.0)
    assert by_hand == pytest.approx(2.601, abs=0.005)

    # against the study: path 3's phase at zero input, at tt, 25 fF against none
    rows = {row["added_ff"]: row for row in study.read_results("sky130", ROOT)["tails"]["tt"]["3"]}
    simulated = rows[25.0]["phases_deg"]["3"] - rows[0.0]["phases_deg"]["3"]
    assert 1 / 1.5 < simulated / by_hand < 1.5

    # and the slope near zero, (lead at 10 fF - lead at 0) / 10
    slope = (stage_lead_deg(10e-15) - stage_lead_deg(0.0)) / 10
    assert 1 / 1.5 < study.read_results("sky130", ROOT)["per_ff"]["tt"]["3"]["own_deg_per_ff"] / slope < 1.5
