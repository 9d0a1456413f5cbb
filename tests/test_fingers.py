import pathlib

import pytest

from tiles.kits import load
from tiles.logamp.studies import fingers

CASES = pathlib.Path(__file__).parent / "cases" / "fingers"
NETLIST = """.subckt pair d1 d2 g1 g2 s b
X1 d1 g1 s b nfet w=3.5 l=1 nf=1 m=3
X2 d2 g2 s b nfet w=3.5 l=1 nf=1 m=3 mult=3
Xd s s s b nfet w=3.5 l=1 nf=1 m=1
.ends
.subckt amp out in ref
Xp out ref in ref ref 0 pair
Xq out ref in ref ref 0 pair
R1 out ref 1k m=2
.ends
"""
MODELS = {"nmos": "nfet", "pmos": "pfet"}


class Kit:
    models = MODELS


# THE COPY
def test_every_finger_becomes_a_device_on_the_same_nets():
    text, split = fingers.per_finger(NETLIST)
    lines = text.splitlines()
    assert [line for line in lines if line.startswith("X1")] == [
        f"X1_{finger} d1 g1 s b nfet w=3.5 l=1 nf=1 m=1" for finger in range(3)]
    assert [line for line in lines if line.startswith("X2")] == [
        f"X2_{finger} d2 g2 s b nfet w=3.5 l=1 nf=1 m=1 mult=1" for finger in range(3)]
    assert "Xd s s s b nfet w=3.5 l=1 nf=1 m=1" in lines
    assert "R1 out ref 1k m=2" in lines
    assert split == {"x1", "x2"}


def test_the_copy_counts_the_same_devices_one_a_finger():
    text, _ = fingers.per_finger(NETLIST)
    assert fingers.mos_count(NETLIST, Kit, "amp") == 6
    assert fingers.mos_count(text, Kit, "amp") == 14


@pytest.mark.parametrize("line", ["X1 d g s b nfet m=3.5", "X1 d g s b nfet m=3 mult=2", "X1 d g s b nfet m=0",
                                  "X1 d g s b nfet m=x"])
def test_unreadable_finger_count_fails(line):
    with pytest.raises(fingers.FingerError):
        fingers.per_finger(f"{line}\nX2 d g s b nfet m=2\n")


def test_netlist_without_a_split_device_fails():
    with pytest.raises(fingers.FingerError, match="no device"):
        fingers.per_finger("X1 d g s b nfet m=1\n")


def test_missing_top_cell_fails():
    with pytest.raises(fingers.FingerError, match="no subcircuit"):
        fingers.mos_count(NETLIST, Kit, "logamp")


def test_missing_rendered_netlist_fails(tmp_path):
    with pytest.raises(fingers.FingerError, match="make all"):
        fingers.write_copy(tmp_path / "nothing", tmp_path / "copy")


# OPERATING POINT
def test_raw_file_reads_nodes_and_branches():
    nodes, branches = fingers.read_raw(CASES / "op.txt")
    assert nodes == {"v(vdd)": 1.8, "v(xdut.a1p)": 0.9, "v(xdut.x1.n1)": 0.5}
    assert branches == {"i(vsup)": -1.3e-3}


@pytest.mark.parametrize("name", ["short.txt", "word.txt", "headless.txt", "missing.txt"])
def test_garbled_or_missing_raw_file_fails(name):
    with pytest.raises(fingers.FingerError):
        fingers.read_raw(CASES / name)


def point(a1p=0.9, inner=0.5, supply=-1.3e-3, vdd=1.8):
    return {"v(vdd)": vdd, "v(xdut.a1p)": a1p, "v(xdut.x1.n1)": inner}, {"i(vsup)": supply}


@pytest.mark.parametrize("moved, fails", [(0.99e-6, False), (1.01e-6, True)])
def test_node_just_inside_and_just_past_the_bound(moved, fails):
    found = fingers.compare(point(), point(a1p=0.9 + moved), {"x1"})
    assert found[1] == "v(xdut.a1p)"
    if fails:
        with pytest.raises(fingers.FingerError, match="moved"):
            fingers.check(*found)
    else:
        fingers.check(*found)


@pytest.mark.parametrize("share, fails", [(0.99e-6, False), (1.01e-6, True), (-1.01e-6, True)])
def test_supply_current_just_inside_and_just_past_the_bound(share, fails):
    found = fingers.compare(point(), point(supply=-1.3e-3 * (1 + share)), {"x1"})
    assert found[2] == pytest.approx(share)
    if fails:
        with pytest.raises(fingers.FingerError, match="supply"):
            fingers.check(*found)
    else:
        fingers.check(*found)


@pytest.mark.parametrize("first, second", [(0.3e-6, 0.7e-6), (0.7e-6, 0.3e-6)])
def test_largest_difference_is_picked_in_either_order(first, second):
    copy = point(a1p=0.9 + first, vdd=1.8 + second)
    difference, node, _ = fingers.compare(point(), copy, {"x1"})
    assert difference == pytest.approx(max(first, second), rel=1e-6)
    assert node == ("v(xdut.a1p)" if first > second else "v(vdd)")


def test_node_missing_from_the_copy_fails_unless_inside_a_split_device():
    nodes, branches = point()
    inner_gone = ({name: value for name, value in nodes.items() if "x1" not in name}, branches)
    fingers.compare(point(), inner_gone, {"x1"})
    with pytest.raises(fingers.FingerError, match="no node"):
        fingers.compare(point(), inner_gone, {"x2"})
    net_gone = ({name: value for name, value in nodes.items() if "a1p" not in name}, branches)
    with pytest.raises(fingers.FingerError, match="no node"):
        fingers.compare(point(), net_gone, {"x1"})


def test_operating_points_without_a_shared_node_fail():
    nodes, branches = point()
    inner = ({name: value for name, value in nodes.items() if "x1" in name}, branches)
    with pytest.raises(fingers.FingerError, match="no node"):
        fingers.compare(inner, ({"v(other)": 1.0}, branches), {"x1"})


def test_missing_supply_current_fails():
    nodes, _ = point()
    with pytest.raises(fingers.FingerError, match="supply"):
        fingers.compare(point(), (nodes, {"i(vother)": 1.0}), {"x1"})


# BUDGET
@pytest.mark.parametrize("seconds, over", [(39.99, False), (40.0, False), (40.01, True)])
def test_core_bench_budget(seconds, over):
    assert fingers.over_budget(seconds) is over


# THE KITS' NETLISTS
@pytest.fixture(params=["sky130", "sg13g2"])
def rendered(request):
    kit = load(request.param)
    return kit, request.getfixturevalue(f"logamp_{kit.name}")


def test_copy_holds_the_schematic_operating_point(rendered, tmp_path):
    """Second view of the copy: the same operating point at tt, node for node."""
    kit, netlists = rendered
    split = fingers.write_copy(netlists, tmp_path / "copy")
    difference, node, share = fingers.same_operating_point(kit, netlists, tmp_path / "copy", split, tmp_path)
    print(f"{kit.name}: largest node difference {difference * 1e6:.4f} uV at {node}, supply {share:+.1e}")
    assert fingers.mos_count((tmp_path / "copy" / "spice" / "logamp.spice").read_text(), kit) > \
        fingers.mos_count((netlists / "spice" / "logamp.spice").read_text(), kit)


def test_study_of_a_kit_not_on_this_machine_fails(tmp_path, capsys):
    assert fingers.main(["--kit", "nokit", "--out", str(tmp_path)]) == 1
    assert "nokit" in capsys.readouterr().err
