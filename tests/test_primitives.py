import pathlib
import re
import tomllib

import klayout.db as kdb
import pytest

from tiles import build
from tiles.checks.rings import check_ring
from tiles.kits import KITS, KitError, load
from tiles.primitives import sweep
from tiles.primitives.devices import DUMMY, dummy_ties
from tiles.primitives.diffpair import PORTS, DiffPair, diffpair, diffpair_netlist
from tiles.primitives.draw import ParameterError
from tiles.primitives.guardring import RING, device_region, guardring, inner_min, ring_name
from tiles.primitives.routing import bus_width_min
from cells import assert_refused, closed_ring

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT = load("sky130")
SG13G2 = load("sg13g2")

BUILT_PAIRS = [pytest.param(kit, pair, id=f"{kit.name}-{pair.name}")
               for kit in map(load, KITS) for pair in sweep.pairs(kit)]
BUILT_RINGS = [pytest.param(kit, ring, id=f"{kit.name}-{ring}")
               for kit in map(load, KITS) for ring in sweep.rings(kit)]


@pytest.fixture(scope="module")
def builds(tmp_path_factory):
    """Each kit's sweep, built on first use and kept for the module."""
    done = {}

    def build_kit(kit):
        if kit.name not in done:
            out = tmp_path_factory.mktemp(kit.name)
            done[kit.name] = out, build.build_primitives(kit, out)
        return done[kit.name]

    return build_kit


@pytest.fixture(scope="module", params=KITS)
def built(request, builds):
    kit = load(request.param)
    out, names = builds(kit)
    return kit, out, names


# BAD PARAMETERS

def test_unknown_kit_is_refused(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        load("nokit")
    assert build.main(["--kit", "nokit", "--out", str(tmp_path / "out")]) == 2
    assert not (tmp_path / "out").exists()


def case_id(value):
    return getattr(value, "name", str(value))


def smallest_pair(kit):
    return DiffPair("nmos", kit.mos_width_min, kit.mos_length_min, 2)


def test_sg13g2_limits_behind_the_cases():
    # The SG13G2 cases sit one grid step past these limits: when the table changes, move the cases with it.
    assert SG13G2.mos_width_min == 0.3 and SG13G2.mos_length_min == 0.13
    assert bus_width_min(SG13G2) == 0.29
    assert SG13G2.tap_ring_width == 0.3 and SG13G2.met1_wide_width == 0.3
    assert inner_min(SG13G2) == 0.21 and inner_min(SG13G2, 0.305) == 0.22
    assert SG13G2.ring_hole_area == 0.15


@pytest.mark.parametrize("name, pair, words", [
    ("sky130", DiffPair("nmos", 0.415, 0.15, 2), "finger width under"),
    ("sky130", DiffPair("pmos", 0.42, 0.145, 2), "length under"),
    ("sky130", DiffPair("nmos", 1.0, 0.5, 3), "multiple of 2"),
    ("sky130", DiffPair("nmos", 1.0, 0.5, 2, rows=2), "multiple of 4"),
    ("sky130", DiffPair("nmos", 1.0, 0.5, 2, rows=3), "rows must be"),
    ("sky130", DiffPair("nmos", 1.0, 0.5, 0), "multiple of 2"),
    ("sky130", DiffPair("nmos", 1.001, 0.5, 2), "off the"),
    ("sky130", DiffPair("nfet", 1.0, 0.5, 2), "device must be"),
    ("sky130", DiffPair("nmos", 1.0, 0.5, 2, bus_width=0.315), "bus width 0.315 um under 0.32"),
    ("sky130", DiffPair("nmos", 1.0, 0.5, 2, dummies=0), "at least one dummy"),

    # sg13g2
    ("sg13g2", DiffPair("nmos", 0.295, 0.13, 2), "finger width under the kit's minimum 0.3 um"),
    ("sg13g2", DiffPair("pmos", 0.3, 0.125, 2), "length under the kit's minimum 0.13 um"),
    ("sg13g2", DiffPair("nmos", 1.0, 0.5, 2, bus_width=0.285), "bus width 0.285 um under 0.29 um"),
    ("sg13g2", DiffPair("pmos", 0.3, 0.13, 2, bus_width=0.285), "bus width 0.285 um under 0.29 um"),
    ("sg13g2", DiffPair("nfet", 1.0, 0.5, 2), "device must be"),
    ("sg13g2", DiffPair("pmos", 1.0, 0.5, 4, dummies=0), "at least one dummy"),
])
def test_bad_pair_is_refused_and_nothing_written(tmp_path, monkeypatch, name, pair, words):
    assert_refused(tmp_path, monkeypatch, name, pair, words, diffpair, diffpair_netlist, "pairs", smallest_pair)


@pytest.mark.parametrize("kit, pair", [
    (KIT, DiffPair("nmos", KIT.mos_width_min, KIT.mos_length_min, 2, bus_width=0.32)),
    (SG13G2, DiffPair("nmos", 0.3, 0.13, 2, bus_width=0.29)),
    (SG13G2, DiffPair("pmos", 0.3, 0.13, 2, bus_width=0.29)),
], ids=case_id)
def test_smallest_legal_pair_is_drawn(tmp_path, kit, pair):
    layout, cell = diffpair(kit, pair)
    assert cell.bbox().width() > 0
    result = closed_ring(tmp_path, kit, layout, cell, device_region(kit, layout, cell), RING[pair.device])
    assert result.ok, result.reason


@pytest.mark.parametrize("kit, ring", [
    (KIT, ("n", 0.27, 0.52, None)),
    (KIT, ("p", 0.52, 0.27, None)),
    (KIT, ("p", 0.27, 5.0, 3.0)),
    (KIT, ("p", 0.28, 5.0, 3.005)),
    (SG13G2, ("n", 0.21, 0.715, None)),
    (SG13G2, ("p", 0.715, 0.21, None)),
    (SG13G2, ("p", 0.21, 5.0, 0.3)),
    (SG13G2, ("n", 0.22, 5.0, 0.305)),
], ids=case_id)
def test_smallest_legal_ring_is_drawn(tmp_path, kit, ring):
    layout, cell = guardring(kit, *ring)
    assert cell.bbox().width() > 0
    result = closed_ring(tmp_path, kit, layout, cell, (0, 0, ring[1], ring[2]), ring[0])
    assert result.ok, result.reason


def test_names_differ_in_every_parameter():
    pairs = [DiffPair("nmos", 1.0, 0.5, 4), DiffPair("nmos", 1.0, 0.5, 4, dummies=2),
             DiffPair("nmos", 1.0, 0.5, 4, bus_width=0.6), DiffPair("nmos", 1.0, 0.5, 4, rows=2)]
    assert len({pair.name for pair in pairs}) == len(pairs)
    assert pairs[0].name == "diffpair_n_w1_l0p5_f4_r1"


@pytest.mark.parametrize("name, flavour, width, height, ring, words", [
    ("sky130", "p", 0.0, 1.0, None, "inner width"),
    ("sky130", "n", 1.0, -1.0, None, "inner height"),
    ("sky130", "x", 1.0, 1.0, None, "unknown ring flavour"),
    ("sky130", "p", 1.0, 1.0, 0.405, "under the kit's minimum"),
    ("sky130", "n", 1.0, 1.002, None, "off the"),
    ("sky130", "p", 0.265, 1.0, None, "narrower than 0.27"),
    ("sky130", "n", 1.0, 0.265, 0.5, "narrower than 0.27"),
    ("sky130", "p", 0.275, 5.0, 3.005, "narrower than 0.28"),
    ("sky130", "p", 0.27, 0.515, None, "smallest hole"),
    ("sky130", "n", 0.515, 0.27, None, "smallest hole"),

    # sg13g2
    ("sg13g2", "p", 1.0, 1.0, 0.295, "ring width 0.295 um under the kit's minimum 0.3 um"),
    ("sg13g2", "p", 0.205, 1.0, None, "narrower than 0.21"),
    ("sg13g2", "n", 1.0, 0.205, None, "narrower than 0.21"),
    ("sg13g2", "p", 0.215, 5.0, 0.305, "narrower than 0.22"),
    ("sg13g2", "n", 5.0, 0.215, 0.305, "narrower than 0.22"),
    ("sg13g2", "p", 0.21, 0.71, None, "under 0.15 um2"),
    ("sg13g2", "n", 0.71, 0.21, None, "under 0.15 um2"),
    ("sg13g2", "p", 1.0, 1.002, None, "off the"),
])
def test_bad_ring_is_refused(tmp_path, monkeypatch, name, flavour, width, height, ring, words):
    kit = load(name)
    with pytest.raises(ParameterError, match=words):
        guardring(kit, flavour, width, height, ring)
    monkeypatch.setattr(sweep, "pairs", lambda kit: [smallest_pair(kit)])
    monkeypatch.setattr(sweep, "rings", lambda kit: [("p", 1.0, 1.0, None), (flavour, width, height, ring)])
    assert build.main(["--kit", name, "--out", str(tmp_path / "out")]) == 2
    assert not (tmp_path / "out").exists()


# PATTERN

@pytest.mark.parametrize("pair", sweep.pairs(KIT), ids=lambda pair: pair.name)
def test_pattern_is_common_centroid(pair):
    centroid = {0: [], 1: []}
    for row in range(pair.rows):
        gates, nets, near = pair.row_pattern(row)
        assert len(nets) == len(gates) + 1
        letters = [gate for gate in gates if gate in (0, 1)]
        assert letters.count(0) == letters.count(1) == pair.fingers // pair.rows
        far = "B" if near == "A" else "A"
        for index, gate in enumerate(gates):
            if gate in (0, 1):
                centroid[{0: near, 1: far}[gate] == "A"].append(index)

        # every source terminal between fingers carries one finger of each device
        for index, net in enumerate(nets[1:-1], start=1):
            if net == "s" and DUMMY not in (gates[index - 1], gates[index]):
                assert gates[index - 1] != gates[index]
    assert sum(centroid[True]) / len(centroid[True]) == sum(centroid[False]) / len(centroid[False])


def test_two_rows_swap_the_devices():
    pair = DiffPair("nmos", 1.0, 0.5, 4, rows=2)
    assert pair.row_pattern(0)[2] == "A" and pair.row_pattern(1)[2] == "B"


def drain_terminals(rows):
    """Per drain, each of its terminals as (fingers on it, dummies beside it), sorted."""
    found = {"d1": [], "d2": []}
    for gates, nets in rows:
        for index, net in enumerate(nets):
            if net in found:
                neighbours = [gates[finger] for finger in (index - 1, index) if 0 <= finger < len(gates)]
                dummies = neighbours.count(DUMMY)
                found[net].append((len(neighbours) - dummies, dummies))
    return {net: sorted(terminals) for net, terminals in found.items()}


@pytest.mark.parametrize("pair", [DiffPair("pmos", 3.6, 0.15, fingers, dummies=dummies, rows=rows)
                                  for fingers, dummies, rows in ((2, 1, 1), (4, 1, 1), (6, 2, 1), (8, 3, 1),
                                                                 (4, 1, 2), (8, 0, 2))],
                         ids=lambda pair: pair.name)
def test_both_drains_take_the_same_terminals(pair):
    terminals = drain_terminals([pair.row_pattern(row)[:2] for row in range(pair.rows)])
    assert terminals["d1"] == terminals["d2"]
    if pair.dummies:
        assert (1, 1) in terminals["d1"]


def test_one_row_of_one_group_would_load_one_drain():
    # the ABBA row that one row held before: ends on d1, so d1 takes both end terminals and dummies
    gates = [DUMMY, 0, 1, 1, 0, DUMMY]
    nets = ["s", "d1", "s", "d2", "s", "d1", "s"]
    terminals = drain_terminals([(gates, nets)])
    assert terminals["d1"] != terminals["d2"]


@pytest.mark.parametrize("gates, ties", [
    ([DUMMY, 0, 1, DUMMY], {0: 0, 3: 4}),
    ([DUMMY, DUMMY, 0, 1, DUMMY, DUMMY], {0: 0, 1: 0, 4: 6, 5: 6}),
    ([0, DUMMY, DUMMY, 1], {1: 2, 2: 2}),
    ([DUMMY, 0, DUMMY, DUMMY, DUMMY, DUMMY, 1, DUMMY], {0: 0, 2: 4, 3: 4, 4: 4, 5: 4, 7: 8}),
    ([0, 1], {}),
])
def test_dummy_ties(gates, ties):
    assert dummy_ties(gates) == ties


# NETLIST AGAINST LAYOUT

def test_netlist_ports_and_devices():
    pair = DiffPair("pmos", 2.0, 0.5, 4, rows=2, dummies=2)
    text = diffpair_netlist(KIT, pair)
    assert text.splitlines()[0] == f".subckt {pair.name} {' '.join(PORTS)}"
    junctions = "ad=0.28 as=0.28 pd=2.28 ps=2.28"
    assert f"XA d1 g1 s b sky130_fd_pr__pfet_01v8 w=2 l=0.5 {junctions} m=4" in text
    assert f"XB d2 g2 s b sky130_fd_pr__pfet_01v8 w=2 l=0.5 {junctions} m=4" in text
    assert "XD1 d1 s s b" in text and "XD2 d2 s s b" in text
    assert re.search(r"XDS s s s b \S+ w=2 l=0.5 ad=0.42 as=0 pd=3.42 ps=0 m=4", text)


def labels(kit, path, cell_name):
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.cell(cell_name)
    found = set()
    for name in ("met1_label", "met2_label"):
        index = layout.find_layer(*kit.layers[name])
        if index is not None:
            found |= {shape.text.string for shape in cell.shapes(index).each() if shape.is_text()}
    return layout, cell, found


def test_every_port_is_labelled(built):
    kit, out, names = built
    for name in names:
        layout, cell, found = labels(kit, out / "gds" / f"{name}.gds", name)
        ports = (out / "spice" / f"{name}.spice").read_text().split("\n")[0].split()[2:]
        assert found == set(ports), name


def test_configuration_lists_the_sweep(built):
    kit, out, names = built
    config = tomllib.loads((ROOT / "signoff" / f"primitives_{kit.name}.toml").read_text())
    assert config["library"]["cells"] == names


def test_bench_prints_once_per_pair(built):
    kit, out, names = built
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


@pytest.mark.parametrize("kit, pair", BUILT_PAIRS)
def test_every_built_pair_has_its_closed_ring(builds, kit, pair):
    out, names = builds(kit)
    layout, cell = read(out, pair.name)
    region = device_region(kit, layout, cell)
    result = check_ring(out / "gds" / f"{pair.name}.gds", pair.name, region, "b", RING[pair.device], kit=kit.name)
    assert result.ok, (region, result.reason)


@pytest.mark.parametrize("kit, ring", BUILT_RINGS)
def test_every_built_ring_is_closed(builds, kit, ring):
    out, names = builds(kit)
    flavour, width, height, _ = ring
    name, _ = ring_name(kit, *ring)
    result = check_ring(out / "gds" / f"{name}.gds", name, (0, 0, width, height), "b", flavour, kit=kit.name)
    assert result.ok, result.reason
