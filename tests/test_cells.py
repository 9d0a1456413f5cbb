import json
import pathlib
import re
import tomllib
from types import SimpleNamespace

import pytest

from tiles.logamp import allowance
from tiles.logamp.studies import cells, crossings

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "cells"
RAW = CASES / "raw"
SCHEMATIC = (CASES / "schematic.spice").read_text()
PAIR = "diffpair_n_w1_l1_f4_r1"
MIRROR = "mirror_p_w4_l1_x2_2_r1"
INSTANCES = [("Xs1", ("voutn", "voutp", "vinp", "vinn", "ibias", "vss"), PAIR),
             ("Xca", ("vss", "vss", "voutp", "voutn", "vss", "vss"), PAIR),
             ("Xload", ("voutn", "voutp", "nb", "vdd", "vdd"), MIRROR)]
BENCH = """ac: a short bench
Xdut vinp vinn voutp voutn ibias vdd 0 logamp
Vsup vdd 0 {vdd}
Vd vd 0 dc 0 ac 1
.control
ac dec 10 1k 2G
wrdata ac.dat v(voutp)
.endc
.end
"""


def extracted(**replaced):
    """{cell: extraction text}, the good extractions unless a cell is given another file."""
    found = cells.extractions(CASES / "extracted", [PAIR, MIRROR])
    found.update({name: path.read_text() for name, path in replaced.items()})
    return found


def body(text):
    """The lines of a one-cell netlist between .subckt and .ends."""
    lines = [line for line in text.splitlines() if line and not line.startswith("*")]
    assert lines[0].startswith(".subckt") and lines[-1].startswith(".ends")
    return lines[1:-1]


# THE CELLS
def test_each_cell_is_drawn_once_from_its_first_instance():
    first = SimpleNamespace(name="s1p1a", kind="diffpair", spec=SimpleNamespace(name=PAIR))
    second = SimpleNamespace(name="s1p1b", kind="diffpair", spec=SimpleNamespace(name=PAIR))
    load = SimpleNamespace(name="load", kind="mirror", spec=SimpleNamespace(name=MIRROR))
    found = cells.distinct([first, load, second])
    assert list(found) == [PAIR, MIRROR]
    assert found[PAIR] is first


def test_cell_of_a_kind_no_generator_draws_fails():
    other = SimpleNamespace(name="c1", kind="capacitor", spec=SimpleNamespace(name="cap_w10"))
    with pytest.raises(cells.CellError, match="Xc1 is a capacitor"):
        cells.distinct([other])


def test_extraction_configuration_lists_the_drawn_cells(tmp_path):
    config = tomllib.loads(cells.extraction_configuration("sky130", [PAIR, MIRROR], tmp_path, ROOT))
    limits = crossings.locked_limits("sky130", ROOT)
    assert (config["kind"], config["kit"], config["name"]) == (limits["kind"], limits["kit"], "cells_sky130")
    assert config["library"] == {"cells": [PAIR, MIRROR], "layout": f"{tmp_path.resolve()}/gds/{{cell}}.gds",
                                 "schematic": f"{tmp_path.resolve()}/spice/{{cell}}.spice"}
    assert "include" not in config


def test_missing_extraction_file_fails():
    with pytest.raises(cells.CellError, match="no extraction of mirror_n_w3p5_l1_x1_r1"):
        cells.extractions(CASES / "extracted", [PAIR, "mirror_n_w3p5_l1_x1_r1"])


# THE ASSEMBLED NETLIST
def test_each_cell_of_the_copy_is_its_extraction():
    copy = cells.assemble(SCHEMATIC, extracted())
    found, schematic = cells.subcircuits(copy, "copy"), cells.subcircuits(SCHEMATIC, "schematic")
    assert list(found) == [PAIR, MIRROR, "logamp"]
    for name in (PAIR, MIRROR):
        assert found[name][0] == schematic[name][0]
        assert found[name][1] == body((CASES / "extracted" / f"{name}.spice").read_text())
    assert found["logamp"] == schematic["logamp"]


def test_copy_holds_every_instance_once_with_its_nets_in_order():
    copy = cells.assemble(SCHEMATIC, extracted())
    assert cells.instances(SCHEMATIC) == INSTANCES
    assert cells.instances(copy) == INSTANCES
    assert cells.same_instances(SCHEMATIC, copy) == 3


def test_device_and_capacitor_counts_of_both_views():
    assert cells.device_counts(SCHEMATIC) == (34, 0)
    assert cells.device_counts(cells.assemble(SCHEMATIC, extracted())) == (10, 9)


def test_missing_extracted_cell_fails():
    found = extracted()
    del found[MIRROR]
    with pytest.raises(cells.CellError, match=f"no extraction of {MIRROR}"):
        cells.assemble(SCHEMATIC, found)


@pytest.mark.parametrize("name, message", [
    ("no_ends", f"{MIRROR} has no .ends"),
    ("second_cell", f"holds {MIRROR}, guardring_n_1x0p715_w0p3"),
    ("nested", f"inside .subckt {MIRROR}"),
    ("other_name", "holds mirror_p_w4_l1_x2_2_r2"),
    ("other_ports", r"ports \(d0 d1 g s\) are not the schematic's \(d0 d1 g s b\)"),
    ("port_order", r"ports \(d1 d0 g s b\) are not the schematic's \(d0 d1 g s b\)"),
    ("truncated_line", "unreadable line in the extraction: 'X2 d0'"),
    ("unknown_device", "unreadable line in the extraction: 'M3 s s s b "),
    ("capacitor_word", "unreadable capacitor or resistor in the extraction: 'Cw0 b s 4.12O99e-15'"),
    ("capacitor_negative", "unreadable capacitor or resistor in the extraction: 'Cw0 b s -4.12099e-15'"),
    ("capacitor_extra_word", "unreadable capacitor or resistor in the extraction: 'Cw0 b s 4.12099e-15 m=2'"),
    ("no_device", f"{MIRROR}: the extraction holds no device"),
])
def test_garbled_extraction_fails(name, message):
    with pytest.raises(cells.CellError, match=message):
        cells.assemble(SCHEMATIC, extracted(**{MIRROR: CASES / "garbled" / f"{name}.spice"}))


def test_schematic_without_the_top_subcircuit_fails():
    with pytest.raises(cells.CellError, match="no subcircuit logamp"):
        cells.assemble(SCHEMATIC.replace("logamp", "logamp_core"), extracted())


@pytest.mark.parametrize("change, message", [
    (lambda copy: copy.replace(f"Xca vss vss voutp voutn vss vss {PAIR}\n", ""), "differs from the schematic at Xca"),
    (lambda copy: copy.replace("Xs1 voutn voutp", "Xs1 voutp voutn"), "differs from the schematic at Xs1, Xs1"),
    (lambda copy: copy.replace("Xload voutn voutp nb vdd vdd", "Xload voutn voutp nb vdd vss"), "at Xload"),
    (lambda copy: copy.replace(".ends logamp", f"Xload voutn voutp nb vdd vdd {MIRROR}\n.ends logamp"),
     "holds Xload more than once"),
    (lambda copy: copy.replace(f".subckt {MIRROR} d0 d1 g s b", f".subckt {MIRROR} d1 d0 g s b"),
     f"copy's {MIRROR} has not the schematic's ports"),
    (lambda copy: copy.replace("logamp", "logamp_core"), "the netlist holds no subcircuit logamp"),
])
def test_copy_that_differs_from_the_schematic_fails(change, message):
    copy = change(cells.assemble(SCHEMATIC, extracted()))
    with pytest.raises(cells.CellError, match=message):
        cells.same_instances(SCHEMATIC, copy)


def test_instance_of_a_cell_no_view_defines_fails():
    schematic = SCHEMATIC.replace(".ends logamp", "Xnew vdd vss resarray_w1p41_l10p08_c2s_tc\n.ends logamp")
    with pytest.raises(cells.CellError, match="calls resarray_w1p41_l10p08_c2s_tc and holds no such subcircuit"):
        cells.same_instances(schematic, cells.assemble(schematic, extracted()))


@pytest.mark.parametrize("text, message", [
    ("Xs1 a b pair\n.subckt top a b\n.ends\n", "line 1: 'Xs1 a b pair' outside a .subckt"),
    (".subckt top a b\n.ends\n.ends\n", "line 3: .ends outside a .subckt"),
    (".subckt top a b\n.ends\n.subckt top a\n.ends\n", "line 3: top defined twice"),
    (".subckt top\n.ends\n", "top has no ports"),
    (".subckt\n.ends\n", "line 1: a .subckt without a name"),
])
def test_unreadable_netlist_fails(text, message):
    with pytest.raises(cells.CellError, match=message):
        cells.subcircuits(text, "case")


def test_comments_and_blank_lines_are_left_out():
    found = cells.subcircuits("* top\n\n.subckt top a b\n* inner\nR1 a b 1k\n\n.ends top\n", "case")
    assert found == {"top": (("a", "b"), ["R1 a b 1k"])}


# OPERATING POINT
def test_operating_point_deck_keeps_the_circuit_and_runs_op_alone():
    deck = cells.op_deck(BENCH)
    circuit, control = deck.split(".control\n")
    assert circuit == BENCH[:BENCH.index(".control")]
    assert control == "op\nset filetype = ascii\nwrite op.raw\n.endc\n.end\n"


def test_bench_without_a_control_section_fails():
    with pytest.raises(cells.CellError, match="no control section"):
        cells.op_deck(BENCH.replace(".control", "* control"))
    with pytest.raises(cells.CellError, match="no control section"):
        cells.admittance_deck(BENCH.replace(".control", "* control"), ["voutp"], 1e8)


def test_raw_file_reads_nodes_and_branches():
    nodes, branches = cells.read_raw(RAW / "op.txt")
    assert nodes == {"v(vdd)": 1.8, "v(xdut.a1p)": 0.9, "v(xdut.x1.n1)": 0.5}
    assert branches == {"i(vsup)": -1.3e-3}


@pytest.mark.parametrize("name, message", [
    ("short.txt", "4 vectors named, 4 read, 3 values"),
    ("word.txt", "unreadable value"),
    ("headless.txt", "not an ASCII raw file"),
    ("not_finite.txt", "not finite"),
    ("no_branch.txt", "no node voltages or no branch currents"),
    ("missing.txt", "no .*missing.txt"),
])
def test_garbled_or_missing_raw_file_fails(name, message):
    with pytest.raises(cells.CellError, match=message):
        cells.read_raw(RAW / name)


def test_nets_between_cells_are_the_bench_and_top_nets():
    nodes = {"v(vdd)": 1.8, "v(xdut.a1p)": 0.9, "v(xdut.xs1p1a.net_n0_1)": 0.5,
             "v(xdut.xs1p1a.xa.n1)": 0.4, "v(xref.n1)": 0.3}
    assert cells.between_cells(nodes) == {"v(vdd)": 1.8, "v(xdut.a1p)": 0.9}


def point(a1p=0.9, inner=0.5, supply=-1.3e-3, vdd=1.8):
    return {"v(vdd)": vdd, "v(xdut.a1p)": a1p, "v(xdut.x1.n1)": inner}, {"i(vsup)": supply}


@pytest.mark.parametrize("moved, fails", [(0.99e-6, False), (-0.99e-6, False), (1.01e-6, True), (-1.01e-6, True)])
def test_node_just_inside_and_just_past_the_bound(moved, fails):
    found = cells.compare(point(), point(a1p=0.9 + moved))
    assert found[0] == pytest.approx(abs(moved), rel=1e-6)
    assert found[1] == "v(xdut.a1p)"
    if fails:
        with pytest.raises(cells.CellError, match="node v\\(xdut.a1p\\) moved"):
            cells.check_point(*found)
    else:
        cells.check_point(*found)


@pytest.mark.parametrize("share, fails", [(0.99e-6, False), (-0.99e-6, False), (1.01e-6, True), (-1.01e-6, True)])
def test_supply_current_just_inside_and_just_past_the_bound(share, fails):
    found = cells.compare(point(), point(supply=-1.3e-3 * (1 + share)))
    assert found[2] == pytest.approx(share, rel=1e-6)
    if fails:
        with pytest.raises(cells.CellError, match="supply current moved"):
            cells.check_point(*found)
    else:
        cells.check_point(*found)


@pytest.mark.parametrize("first, second", [(0.3e-6, 0.7e-6), (0.7e-6, 0.3e-6)])
def test_largest_difference_is_picked_in_either_order(first, second):
    difference, node, _ = cells.compare(point(), point(a1p=0.9 + first, vdd=1.8 - second))
    assert difference == pytest.approx(max(first, second), rel=1e-6)
    assert node == ("v(xdut.a1p)" if first > second else "v(vdd)")


@pytest.mark.parametrize("gone", ["v(vdd)", "v(xdut.a1p)"])
def test_copy_without_a_net_between_cells_fails(gone):
    nodes, branches = point()
    with pytest.raises(cells.CellError, match=re.escape(f"the copy has no node {gone}")):
        cells.compare(point(), ({name: value for name, value in nodes.items() if name != gone}, branches))


def test_nets_inside_cells_are_left_out():
    _, branches = point()
    renamed = {"v(vdd)": 1.8, "v(xdut.a1p)": 0.9, "v(xdut.x1.net_n0_08_1_62)": 0.2}
    assert cells.compare(point(), (renamed, branches)) == (0.0, "v(vdd)", 0.0)
    assert cells.compare(point(), point(inner=0.1)) == (0.0, "v(vdd)", 0.0)


def test_operating_point_without_a_net_between_cells_fails():
    _, branches = point()
    with pytest.raises(cells.CellError, match="no net between cells"):
        cells.compare(({"v(xdut.x1.n1)": 0.5}, branches), ({"v(xdut.x1.n1)": 0.5}, branches))


@pytest.mark.parametrize("schematic, copy", [
    ({"i(vsup)": -1.3e-3}, {"i(vother)": -1.3e-3}),
    ({"i(vother)": -1.3e-3}, {"i(vother)": -1.3e-3}),
    ({"i(vsup)": 0.0}, {"i(vsup)": -1.3e-3}),
])
def test_missing_supply_current_fails(schematic, copy):
    nodes, _ = point()
    with pytest.raises(cells.CellError, match="no supply current"):
        cells.compare((nodes, schematic), (nodes, copy))


# IN-CELL CAPACITANCE
def test_probes_go_into_the_top_subcircuit():
    probed = cells.with_probes(SCHEMATIC, ["voutp", "nb"])
    top = cells.subcircuits(probed, "probed")["logamp"][1]
    others = sorted(allowance.top_nets(SCHEMATIC) - {"voutp", "nb", "vdd", "vss"})
    held = [f"Chold{index} {net} 0 1e-06" for index, net in enumerate(["voutp", "nb", *others])]
    assert top[-2 - len(held):] == ["Iadm0 0 voutp dc 0 ac 0", "Iadm1 0 nb dc 0 ac 0", *held]
    assert cells.subcircuits(probed, "probed")[PAIR] == cells.subcircuits(SCHEMATIC, "schematic")[PAIR]


def test_probe_on_a_net_the_top_lacks_fails():
    with pytest.raises(cells.CellError, match="logamp has no net a1p"):
        cells.with_probes(SCHEMATIC, ["voutp", "a1p"])


def test_admittance_deck_runs_one_probe_at_a_time():
    bench = (ROOT / "benches" / "ac.sp").read_text()
    nodes = ["voutp", "nb", "voutn"]
    deck = cells.admittance_deck(bench, nodes, 1e8)
    circuit, control = deck.split("\n.control\n")
    assert circuit == bench[:bench.index(".control")].rstrip("\n")
    expected = ["alter vd acmag = 0", "alter vcm acmag = 0"]
    for index, (node, voltage) in enumerate(zip(nodes, ["v(voutp)", "v(xdut.nb)", "v(voutn)"])):
        expected += [f"alter c.xdut.chold{index} capacitance = 0",
                     f"alter i.xdut.iadm{index} acmag = 1", "ac lin 1 1e+08 1e+08",
                     f"let admittance = 1 / {voltage}",
                     "let capacitance = imag(admittance) / (2 * pi * frequency)",
                     "let conductance = real(admittance)", f"echo adm {node} $&capacitance $&conductance",
                     f"alter i.xdut.iadm{index} acmag = 0", f"alter c.xdut.chold{index} capacitance = 1e-06"]
    assert control.splitlines() == expected + [".endc", ".end"]

    # probes as with_probes names them
    probes = [line.split()[0].lower() for line in cells.with_probes(SCHEMATIC, nodes).splitlines()
              if line.startswith(cells.PROBE)]
    assert probes == [f"iadm{index}" for index in range(len(nodes))]


def test_admittance_deck_switches_off_every_other_ac_source():
    bench = (ROOT / "benches" / "ac.sp").read_text()
    deck = cells.admittance_deck(bench, ["voutp", "nb"], 1e8)
    circuit, control = deck.split("\n.control\n")
    driven = []
    for line in circuit.splitlines():
        words = line.lower().split()
        if words and words[0][0] in "vi" and "ac" in words and float(words[words.index("ac") + 1]) != 0:
            driven.append(words[0])
    assert driven == ["vd"]
    first_run = control.splitlines().index("ac lin 1 1e+08 1e+08")
    assert all(f"alter {name} acmag = 0" in control.splitlines()[:first_run] for name in driven)


@pytest.mark.parametrize("bench, message", [
    (BENCH.replace("Xdut", "Xamp"), "no Xdut line"),
    (BENCH.replace("ibias vdd 0 logamp", "vdd 0 logamp"), "names 6 nets for 7 ports"),
])
def test_bench_without_the_amplifier_fails(bench, message):
    with pytest.raises(cells.CellError, match=message):
        cells.bench_nets(bench)


ADMITTANCES = ["voutp", "voutn", "a1p", "a1n", "nb"]


def test_admittance_lines_are_read():
    found = cells.read_admittances((CASES / "admittances" / "good.out").read_text(), ADMITTANCES)
    assert found == {"voutp": 5.95781e-13, "voutn": 5.94265e-13, "a1p": 9.85373e-14, "a1n": 9.85488e-14,
                     "nb": 3.05971e-12}


@pytest.mark.parametrize("name, message", [
    ("missing.out", "no node nb"),
    ("twice.out", "node a1p printed twice"),
    ("word.out", "unreadable admittance of a1n: 9.85488E-1x4"),
    ("not_finite.out", "unreadable admittance of a1n: nan"),
    ("unasked.out", "unasked node tail"),
])
def test_garbled_admittance_lines_fail(name, message):
    with pytest.raises(cells.CellError, match=message):
        cells.read_admittances((CASES / "admittances" / name).read_text(), ADMITTANCES)


def test_empty_printout_fails():
    with pytest.raises(cells.CellError, match="no node voutp, voutn, a1p, a1n, nb"):
        cells.read_admittances("", ADMITTANCES)


@pytest.mark.parametrize("first, second", [(12.4, 16.8), (16.8, 12.4)])
def test_largest_figure_of_a_class_is_picked_in_either_order(first, second):
    added = {"a1p": first, "a1n": second, "nb": 193.5}
    found = cells.class_figures(added, {"inner": ["a1p", "a1n"], "nb": ["nb"]})
    assert found == {"inner": ("a1p" if first > second else "a1n", max(first, second)), "nb": ("nb", 193.5)}


def test_negative_figures_keep_the_largest():
    assert cells.class_figures({"ts1p1a": -7.1, "ts1p1b": -1.3}, {"tails": ["ts1p1a", "ts1p1b"]}) == \
        {"tails": ("ts1p1b", -1.3)}


@pytest.mark.parametrize("classes, message", [
    ({"inner": ["a1p", "a1n", "a2p"]}, "class inner: no figure for a2p"),
    ({"inner": []}, "class inner: no figure for any node"),
])
def test_class_without_a_figure_fails(classes, message):
    with pytest.raises(cells.CellError, match=message):
        cells.class_figures({"a1p": 12.4, "a1n": 16.8}, classes)


# SIGNOFF CONFIGURATIONS
@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_corners_are_each_named_once(kit_name):
    names = [corner["name"] for corner in cells.corners(kit_name, ROOT)]
    assert "tt" in names and len(names) == len(set(names))


@pytest.mark.parametrize("benches", [("core", "ac"), ("ac",)])
def test_scratch_configuration_holds_the_view_benches_and_corners(tmp_path, benches):
    chosen = cells.corners("sky130", ROOT)[:2]
    config = tomllib.loads(cells.configuration("sky130", "cells_sky130_extracted", tmp_path, chosen, benches, ROOT))
    project, limits = crossings.project("sky130", ROOT), crossings.locked_limits("sky130", ROOT)
    assert (config["kind"], config["kit"], config["name"]) == (limits["kind"], limits["kit"], "cells_sky130_extracted")
    assert config["library"] == {**project["library"], "schematic": f"{tmp_path.resolve()}/spice/{{cell}}.spice"}
    assert config["bench"] == [bench for bench in project["bench"] if bench["name"] in benches]
    assert config["spice"] == project["spice"]
    assert config["corner"] == chosen
    assert "include" not in config and "spec" not in config


def test_scratch_configuration_with_a_bench_the_project_lacks_fails(tmp_path):
    with pytest.raises(cells.CellError, match="expected one bench each of ac, reach"):
        cells.configuration("sky130", "cells", tmp_path, cells.corners("sky130", ROOT)[:1], ("ac", "reach"), ROOT)


AC_LINE = "ac {name}: bw_mhz={bw}, phase_mismatch_deg=1.92"


def test_figures_are_read_from_the_printout(tmp_path):
    printout = "\n".join([AC_LINE.format(name="tt", bw=176.6), AC_LINE.format(name="ss", bw=120.5), "Not a sign-off."])
    figures = cells.figures_of(printout, ["tt", "ss"], ("ac",), 0, tmp_path / "sim.out")
    assert figures == {"tt": {"bw_mhz": 176.6, "phase_mismatch_deg": 1.92},
                       "ss": {"bw_mhz": 120.5, "phase_mismatch_deg": 1.92}}


@pytest.mark.parametrize("lines, code, message", [
    ([AC_LINE.format(name="tt", bw=176.6)], 0, "1 runs gave no figures: ac at ss: no line in the printout"),
    ([AC_LINE.format(name="tt", bw=176.6), AC_LINE.format(name="ss", bw="abc")], 0, "ac at ss: bw_mhz=abc"),
    ([AC_LINE.format(name="tt", bw=176.6), AC_LINE.format(name="ss", bw=120.5)], 1, "signoff sim exited with 1"),
])
def test_printout_without_every_figure_or_with_an_exit_code_fails(tmp_path, lines, code, message):
    with pytest.raises(cells.CellError, match=message):
        cells.figures_of("\n".join(lines), ["tt", "ss"], ("ac",), code, tmp_path / "sim.out")


# RESULTS
def results(root, figures):
    path = cells.results_path("sky130", root)
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"figures": {"extracted": figures}}))


@pytest.mark.parametrize("first, second", [(118.2, 131.7), (131.7, 118.2)])
def test_least_bandwidth_is_picked_in_either_order(tmp_path, first, second):
    results(tmp_path, {"tt": {"bw_mhz": 150.3, "phase_mismatch_deg": 1.1},
                       "ss_low_hot_low": {"bw_mhz": first, "phase_mismatch_deg": 2.0},
                       "sf_high_hot_high": {"bw_mhz": second, "phase_mismatch_deg": 3.0}})
    expected = "ss_low_hot_low" if first < second else "sf_high_hot_high"
    assert cells.worst_corner("sky130", "extracted", "bw_mhz", tmp_path) == expected


@pytest.mark.parametrize("first, second", [(4.2, 6.9), (6.9, 4.2)])
def test_largest_phase_spread_is_picked_in_either_order(tmp_path, first, second):
    results(tmp_path, {"tt": {"bw_mhz": 150.3, "phase_mismatch_deg": 1.1},
                       "ss_low_hot_low": {"bw_mhz": 118.2, "phase_mismatch_deg": first},
                       "sf_high_hot_high": {"bw_mhz": 131.7, "phase_mismatch_deg": second}})
    expected = "ss_low_hot_low" if first > second else "sf_high_hot_high"
    assert cells.worst_corner("sky130", "extracted", "phase_mismatch_deg", tmp_path) == expected


@pytest.mark.parametrize("figures, view, figure, message", [
    ({"tt": {"bw_mhz": 150.3}, "ss": {"phase_mismatch_deg": 2.0}}, "extracted", "bw_mhz", "do not give bw_mhz"),
    ({"tt": {"bw_mhz": 150.3}}, "extracted", "idd_ma", "do not give idd_ma"),
    ({"tt": {"bw_mhz": 150.3}}, "allowance", "bw_mhz", "no figures of the allowance"),
    ({}, "extracted", "bw_mhz", "no figures of the extracted"),
])
def test_missing_figure_fails(tmp_path, figures, view, figure, message):
    results(tmp_path, figures)
    with pytest.raises(cells.CellError, match=message):
        cells.worst_corner("sky130", view, figure, tmp_path)


def test_figure_that_is_no_number_fails(tmp_path):
    results(tmp_path, {"tt": {"bw_mhz": "131.7"}, "ss": {"bw_mhz": "95.4"}})
    with pytest.raises(cells.CellError):
        cells.worst_corner("sky130", "extracted", "bw_mhz", tmp_path)


def test_missing_or_unreadable_results_fail(tmp_path):
    with pytest.raises(cells.CellError, match="no results"):
        cells.worst_corner("sky130", "extracted", "bw_mhz", tmp_path)
    path = cells.results_path("sky130", tmp_path)
    path.parent.mkdir(parents=True)
    path.write_text('{"figures": ')
    with pytest.raises(cells.CellError, match="sky130.json"):
        cells.worst_corner("sky130", "extracted", "bw_mhz", tmp_path)


def test_ac_sources_are_those_with_an_ac_magnitude():
    circuit = "Vd vd 0 dc 0 ac 1\nVcm cm 0 dc 0.9 ac 0\nVsup vdd 0 1.8\nIb 0 b dc 1u AC 1\nEp a 0 vd 0 0.5\n"
    assert cells.ac_sources(circuit) == ["Vd", "Vcm", "Ib"]


def test_an_ends_that_closes_another_subcircuit_fails():
    with pytest.raises(cells.CellError, match=r"\.ends other closes logamp"):
        cells.subcircuits(SCHEMATIC.replace(".ends logamp", ".ends other"), "the schematic")


@pytest.mark.parametrize("added, share", [(12.345, 12.35), (0.0, 0.0), (-132.4, 0.0)])
def test_a_class_the_cells_add_nothing_to_gets_no_in_cell_share(added, share):
    figures = {name: ("node", 1.0) for name in allowance.CLASSES}
    figures["nb"] = ("nb", added)
    found = cells.in_cell_allowances(figures)
    assert found["nb"] == allowance.Allowance(share, allowance.ROUTING_FF["nb"])
    assert found["outputs"].in_cell_ff == 1.0


def test_only_the_strict_parse_refuses_a_line_outside_and_an_ends_of_another_name():
    from tiles.checks import elements
    text = ".param a=1\n.subckt top a b\nR1 a b 1k\n.ends other\n"
    assert list(elements.subcircuits(text)) == ["top"]
    with pytest.raises(elements.NetlistError, match="line 1: '.param a=1' outside a .subckt"):
        elements.subcircuits(text, strict=True)
    with pytest.raises(elements.NetlistError, match=r"line 3: \.ends other closes top"):
        elements.subcircuits(text.replace(".param a=1\n", ""), strict=True)
    with pytest.raises(elements.NetlistError, match="line 3: top defined twice"):
        elements.subcircuits(".subckt top a\n.ends\n.subckt top b\n.ends\n")
