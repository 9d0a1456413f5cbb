import pathlib

import pytest

from tiles.kits import load
from tiles.logamp.studies import cells, fingers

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


# THE KITS' NETLISTS
@pytest.fixture(params=["sky130", "sg13g2"])
def rendered(request):
    kit = load(request.param)
    return kit, request.getfixturevalue(f"logamp_{kit.name}")


def test_copy_holds_the_schematic_operating_point(rendered, tmp_path):
    """Second view of the copy: the same operating point at tt on every net between cells."""
    kit, netlists = rendered
    fingers.write_copy(netlists, tmp_path / "copy")
    deck = cells.op_deck((pathlib.Path("benches") / "ac.sp").read_text())
    points = []
    for view, folder in (("schematic", netlists), ("per_finger", tmp_path / "copy")):
        cells.run_at_tt(kit, folder, deck, tmp_path / view)
        points.append(cells.read_raw(tmp_path / view / "op.raw"))
    difference, node, share = cells.compare(*points)
    print(f"{kit.name}: largest node difference {difference * 1e6:.4f} uV at {node}, supply {share:+.1e}")
    cells.check_point(difference, node, share)
    assert fingers.mos_count((tmp_path / "copy" / "spice" / "logamp.spice").read_text(), kit) > \
        fingers.mos_count((netlists / "spice" / "logamp.spice").read_text(), kit)
