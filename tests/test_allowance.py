import math
import pathlib
from types import SimpleNamespace

import pytest

from tiles.logamp import allowance, circuit

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "allowance"
NETLIST = (CASES / "logamp.spice").read_text()
COMMAND = "python3 -m tiles.logamp.studies.cells --kit sky130 (make -C doc/studies/cells KIT=sky130)"
GOOD = {"outputs": allowance.Allowance(69.22, 20.0), "inner": allowance.Allowance(22.77, 10.0),
        "outer": allowance.Allowance(30.44, 10.0), "tails": allowance.Allowance(18.91, 10.0),
        "nb": allowance.Allowance(193.54, 70.0)}
CLASSES = {"outputs": ["voutp", "voutn"], "inner": ["a1p", "a1n"], "outer": ["p1p", "p1n"],
           "tails": ["ts1p1a", "ts1p1b"], "nb": ["nb"]}


def capacitors(netlist):
    """{net: F} of the allowance capacitors in a netlist."""
    found = {}
    for line in netlist.splitlines():
        if line.startswith(allowance.PROBE):
            name, net, ground, value = line.split()
            assert name == f"{allowance.PROBE}_{net}" and ground == "0"
            found[net] = float(value)
    return found


# NODE CLASSES
@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_node_classes_of_the_sized_amplifier(kit_name):
    classes = allowance.node_classes(circuit.logamp(circuit.Sizing.load(kit_name, ROOT / "sizing")))
    assert list(classes) == list(allowance.CLASSES)
    assert classes["outputs"] == ["voutp", "voutn"]
    assert classes["inner"] == [f"a{path}{side}" for path in range(1, 5) for side in "pn"]
    assert classes["outer"] == [f"p{path}{side}" for path in range(1, 5) for side in "pn"]
    assert classes["nb"] == ["nb"]
    assert classes["tails"] and all(name[:2] == "ts" and name[-1] in "ab" for name in classes["tails"])
    nodes = [node for names in classes.values() for node in names]
    assert len(nodes) == len(set(nodes))


def stand_ins(drop=(), tails=("ts1p1a", "ts1p1b", "ts1p3")):
    nets = {"voutp", "voutn", "nb", *tails}
    nets |= {f"{kind}{path}{side}" for kind in "ap" for path in range(1, 5) for side in "pn"}
    return [SimpleNamespace(nets=tuple(sorted(nets - set(drop))))]


def test_node_classes_take_only_split_tails():
    assert allowance.node_classes(stand_ins())["tails"] == ["ts1p1a", "ts1p1b"]


@pytest.mark.parametrize("drop", ["nb", "voutn", "a3p", "p4n"])
def test_node_classes_fail_on_a_missing_net(drop):
    with pytest.raises(allowance.AllowanceError, match=drop):
        allowance.node_classes(stand_ins(drop=[drop]))


def test_node_classes_fail_without_a_split_tail():
    with pytest.raises(allowance.AllowanceError, match="degenerated tail"):
        allowance.node_classes(stand_ins(tails=("ts1p3", "ts2p4")))


# THE ALLOWANCE FILE
def test_allowance_file_is_read():
    found = allowance.load(CASES / "good.toml")
    assert found == GOOD
    assert found["nb"].total_ff == pytest.approx(263.54)


def test_text_and_load_round_trip(tmp_path):
    assert allowance.text(GOOD, COMMAND) == (CASES / "good.toml").read_text()
    path = tmp_path / "allowance_sky130.toml"
    path.write_text(allowance.text(GOOD, COMMAND))
    assert allowance.load(path) == GOOD
    assert path.read_text().splitlines()[0] == f"# written by {COMMAND}; do not edit"


def test_text_rounds_to_two_places(tmp_path):
    path = tmp_path / "allowance.toml"
    path.write_text(allowance.text({**GOOD, "tails": allowance.Allowance(18.9149, 10.0)}, COMMAND))
    assert allowance.load(path)["tails"] == allowance.Allowance(18.91, 10.0)


@pytest.mark.parametrize("name, message", [
    ("missing_class.toml", "no class tails"),
    ("unknown_class.toml", "unknown class bias"),
    ("negative.toml", "inner.in_cell_ff is -1.5 fF, below zero"),
    ("word.toml", "outer.in_cell_ff is '30.44', not a number"),
    ("boolean.toml", "tails.in_cell_ff is True, not a number"),
    ("infinite.toml", "nb.in_cell_ff is inf, not a number"),
    ("missing_value.toml", "nb.routing_ff is None, not a number"),
    ("not_toml.toml", "not_toml.toml"),
    ("nothing.toml", "no allowance file"),
])
def test_garbled_or_missing_allowance_file_is_refused(name, message):
    with pytest.raises(allowance.AllowanceError, match=message):
        allowance.load(CASES / name)


def test_unknown_key_in_a_class_is_refused():
    with pytest.raises(allowance.AllowanceError, match="total_ff"):
        allowance.load(CASES / "unknown_key.toml")


def test_allowance_path_names_the_kit():
    assert allowance.path_of("sg13g2") == pathlib.Path("sizing/allowance_sg13g2.toml")


# THE COPIES WITH CAPACITORS
def test_top_nets_are_the_ports_and_the_instances_nets():
    nets = allowance.top_nets(NETLIST)
    assert nets == {*circuit.PORTS, "a1p", "a1n", "p1p", "p1n", "ts1p1a", "ts1p1b", "ts2p1", "tail1", "nb"}


@pytest.mark.parametrize("netlist", [
    NETLIST.replace("logamp", "logamp_bench"),
    NETLIST.replace(".ends logamp\n", ""),
])
def test_top_nets_fail_without_a_whole_top_subcircuit(netlist):
    with pytest.raises(allowance.AllowanceError, match="no whole subcircuit logamp"):
        allowance.top_nets(netlist)


def test_capacitors_go_at_the_end_of_the_top_subcircuit():
    copy = allowance.with_capacitors(NETLIST, {"voutp": 89.22e-15, "nb": 263.54e-15})
    lines = copy.splitlines()
    assert lines[-3:] == ["Callow_voutp voutp 0 8.922e-14", "Callow_nb nb 0 2.6354e-13", ".ends logamp"]
    assert [line for line in lines if not line.startswith("Callow")] == NETLIST.splitlines()


def test_zero_capacitance_adds_nothing():
    assert allowance.with_capacitors(NETLIST, {"voutp": 0.0, "nb": 0}) == NETLIST


@pytest.mark.parametrize("farads, message", [
    ({"voutp": 1e-15, "d1": 1e-15}, "no net d1"),
    ({"vout": 1e-15}, "no net vout"),
    ({"voutp": -1e-15}, "no capacitance"),
    ({"voutp": math.nan}, "no capacitance"),
    ({"voutp": math.inf}, "no capacitance"),
])
def test_capacitors_refused_on_an_unknown_net_or_value(farads, message):
    with pytest.raises(allowance.AllowanceError, match=message):
        allowance.with_capacitors(NETLIST, farads)


def test_inside_takes_a_bare_ends_and_fails_without_the_top_subcircuit():
    bare = allowance.inside(NETLIST.replace(".ends logamp", ".ends"), ["Cx voutp 0 1f"])
    assert bare.splitlines()[-2:] == ["Cx voutp 0 1f", ".ends"]
    with pytest.raises(allowance.AllowanceError, match="no subcircuit logamp"):
        allowance.inside(NETLIST.replace("logamp", "other"), ["Cx voutp 0 1f"])


def test_evaluation_copy_puts_each_class_total_on_every_node():
    copy = allowance.evaluation_copy(NETLIST, GOOD, CLASSES)
    expected = {node: GOOD[name].total_ff * 1e-15 for name, nodes in CLASSES.items() for node in nodes}
    assert capacitors(copy) == pytest.approx(expected, rel=1e-5)
    assert allowance.top_nets(copy) >= set(expected)


def test_evaluation_copy_fails_on_a_class_node_the_netlist_lacks():
    with pytest.raises(allowance.AllowanceError, match="no net a2p"):
        allowance.evaluation_copy(NETLIST, GOOD, {**CLASSES, "inner": ["a1p", "a1n", "a2p"]})



def test_ground_is_no_net_of_the_top():
    copy = allowance.with_capacitors(NETLIST, {"voutp": 1e-15})
    assert "0" not in allowance.top_nets(copy)
    with pytest.raises(allowance.AllowanceError, match="has no net 0"):
        allowance.with_capacitors(copy, {"0": 1e-15})
