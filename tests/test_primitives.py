import pathlib
import re
import tomllib

import klayout.db as kdb
import pytest

from tiles import build
from tiles.checks.rings import check_ring
from tiles.kits import KitError, load
from tiles.primitives import sweep
from tiles.primitives.devices import DUMMY
from tiles.primitives.diffpair import PORTS, RING, DiffPair, diffpair, diffpair_netlist
from tiles.primitives.draw import ParameterError
from tiles.primitives.guardring import guardring, ring_name

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT = load("sky130")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("sky130")
    names = build.build_primitives(KIT, out)
    return out, names


# BAD PARAMETERS

def test_unknown_kit_is_refused(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        load("nokit")
    assert build.main(["--kit", "nokit", "--out", str(tmp_path / "out")]) == 2
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("pair, words", [
    (DiffPair("nmos", 0.415, 0.15, 2), "finger width under"),
    (DiffPair("pmos", 0.42, 0.145, 2), "length under"),
    (DiffPair("nmos", 1.0, 0.5, 3), "multiple of 2"),
    (DiffPair("nmos", 1.0, 0.5, 2, rows=2), "multiple of 4"),
    (DiffPair("nmos", 1.0, 0.5, 2, rows=3), "rows must be"),
    (DiffPair("nmos", 1.0, 0.5, 0), "multiple of 2"),
    (DiffPair("nmos", 1.001, 0.5, 2), "off the"),
    (DiffPair("nfet", 1.0, 0.5, 2), "device must be"),
    (DiffPair("nmos", 1.0, 0.5, 2, bus_width=0.315), "bus width 0.315 um under 0.32"),
])
def test_bad_pair_is_refused_and_nothing_written(tmp_path, monkeypatch, pair, words):
    with pytest.raises(ParameterError, match=words):
        diffpair(KIT, pair)
    with pytest.raises(ParameterError, match=words):
        diffpair_netlist(KIT, pair)
    monkeypatch.setattr(sweep, "pairs", lambda kit: [DiffPair("nmos", 0.42, 0.15, 2), pair])
    assert build.main(["--kit", "sky130", "--out", str(tmp_path / "out")]) == 2
    assert not (tmp_path / "out").exists()


def test_smallest_legal_pair_is_drawn():
    layout, cell = diffpair(KIT, DiffPair("nmos", KIT.mos_width_min, KIT.mos_length_min, 2, bus_width=0.32))
    assert cell.bbox().width() > 0


@pytest.mark.parametrize("ring", [("n", 0.27, 0.52, None), ("p", 0.52, 0.27, None), ("p", 0.27, 5.0, 3.0),
                                  ("p", 0.28, 5.0, 3.005)], ids=str)
def test_smallest_legal_ring_is_drawn(ring):
    layout, cell = guardring(KIT, *ring)
    assert cell.bbox().width() > 0


def test_names_differ_in_every_parameter():
    pairs = [DiffPair("nmos", 1.0, 0.5, 4), DiffPair("nmos", 1.0, 0.5, 4, dummies=2),
             DiffPair("nmos", 1.0, 0.5, 4, bus_width=0.6), DiffPair("nmos", 1.0, 0.5, 4, rows=2)]
    assert len({pair.name for pair in pairs}) == len(pairs)
    assert pairs[0].name == "diffpair_n_w1_l0p5_f4_r1"


@pytest.mark.parametrize("flavour, width, height, ring, words", [
    ("p", 0.0, 1.0, None, "inner width"),
    ("n", 1.0, -1.0, None, "inner height"),
    ("x", 1.0, 1.0, None, "unknown ring flavour"),
    ("p", 1.0, 1.0, 0.405, "under the kit's minimum"),
    ("n", 1.0, 1.002, None, "off the"),
    ("p", 0.265, 1.0, None, "narrower than 0.27"),
    ("n", 1.0, 0.265, 0.5, "narrower than 0.27"),
    ("p", 0.275, 5.0, 3.005, "narrower than 0.28"),
    ("p", 0.27, 0.515, None, "smallest hole"),
    ("n", 0.515, 0.27, None, "smallest hole"),
])
def test_bad_ring_is_refused(flavour, width, height, ring, words):
    with pytest.raises(ParameterError, match=words):
        guardring(KIT, flavour, width, height, ring)


# PATTERN

@pytest.mark.parametrize("pair", sweep.pairs(KIT), ids=lambda pair: pair.name)
def test_pattern_is_common_centroid(pair):
    centroid = {0: [], 1: []}
    for row in range(pair.rows):
        gates, nets, near = pair.row_pattern(row)
        assert len(nets) == len(gates) + 1
        letters = [gate for gate in gates if gate != DUMMY]
        assert letters.count(0) == letters.count(1) == pair.fingers // pair.rows
        far = "B" if near == "A" else "A"
        for index, gate in enumerate(gates):
            if gate != DUMMY:
                centroid[{0: near, 1: far}[gate] == "A"].append(index)

        # every source terminal between fingers carries one finger of each device
        for index, net in enumerate(nets[1:-1], start=1):
            if net == "s" and DUMMY not in (gates[index - 1], gates[index]):
                assert gates[index - 1] != gates[index]
    assert sum(centroid[True]) / len(centroid[True]) == sum(centroid[False]) / len(centroid[False])


def test_two_rows_swap_the_devices():
    pair = DiffPair("nmos", 1.0, 0.5, 4, rows=2)
    assert pair.row_pattern(0)[2] == "A" and pair.row_pattern(1)[2] == "B"


# NETLIST AGAINST LAYOUT

def test_netlist_ports_and_devices():
    pair = DiffPair("pmos", 2.0, 0.5, 4, rows=2, dummies=2)
    text = diffpair_netlist(KIT, pair)
    assert text.splitlines()[0] == f".subckt {pair.name} {' '.join(PORTS)}"
    assert "XA d1 g1 s b sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=4" in text
    assert "XB d2 g2 s b sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=4" in text
    assert "XD0 d1 s s b" in text and "XD1 d2 s s b" in text
    assert re.search(r"XDS s s s b \S+ w=2 l=0.5 m=4", text)


def labels(path, cell_name):
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.cell(cell_name)
    found = set()
    for name in ("met1_label", "met2_label"):
        index = layout.find_layer(*KIT.layers[name])
        if index is not None:
            found |= {shape.text.string for shape in cell.shapes(index).each() if shape.is_text()}
    return layout, cell, found


def test_every_port_is_labelled(built):
    out, names = built
    for name in names:
        layout, cell, found = labels(out / "gds" / f"{name}.gds", name)
        ports = (out / "spice" / f"{name}.spice").read_text().split("\n")[0].split()[2:]
        assert found == set(ports), name


def test_configuration_lists_the_sweep(built):
    out, names = built
    config = tomllib.loads((ROOT / "signoff" / "primitives_sky130.toml").read_text())
    assert config["library"]["cells"] == names


def test_bench_prints_once_per_pair(built):
    out, names = built
    deck = (out / "benches" / "pair_offset.sp").read_text()
    pairs = [name for name in names if name.startswith("diffpair")]
    assert deck.count("echo offset_uv = ") == len(pairs)
    for index, name in enumerate(pairs):
        assert f"X{index} d1_{index} d2_{index} " in deck and deck.count(name) >= 2


# CLOSED RINGS ON THE BUILT CELLS
# signoff's lvs cannot judge a ring with no device, so this check stands in for the ring cells.

def read(out, name):
    layout = kdb.Layout()
    layout.read(str(out / "gds" / f"{name}.gds"))
    return layout, layout.cell(name)


@pytest.mark.parametrize("pair", sweep.pairs(KIT), ids=lambda pair: pair.name)
def test_every_built_pair_has_its_closed_ring(built, pair):
    out, names = built
    layout, cell = read(out, pair.name)
    diff = cell.bbox(layout.find_layer(*KIT.layers["diff"])).to_dtype(layout.dbu)
    region = (diff.left, diff.bottom, diff.right, diff.top)
    result = check_ring(out / "gds" / f"{pair.name}.gds", pair.name, region, "b", RING[pair.device])
    assert result.ok, result.reason


@pytest.mark.parametrize("ring", sweep.rings(KIT), ids=str)
def test_every_built_ring_is_closed(built, ring):
    out, names = built
    flavour, width, height, _ = ring
    name, _ = ring_name(KIT, *ring)
    result = check_ring(out / "gds" / f"{name}.gds", name, (0, 0, width, height), "b", flavour)
    assert result.ok, result.reason
