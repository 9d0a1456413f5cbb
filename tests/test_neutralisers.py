import klayout.db as kdb
import pytest

from cases import neutralised
from cells import assert_drawn_in_its_ring, assert_refused
from tiles.checks.grid import off_grid
from tiles.kits import KITS, load
from tiles.primitives.devices import DUMMY
from tiles.primitives.diffpair import DiffPair, diffpair, diffpair_netlist

LOADED = [load(name) for name in KITS]
CASES = [pytest.param(kit, pair, id=f"{kit.name}-{pair.name}") for kit in LOADED for pair in neutralised.pairs(kit)]
SWAP = {"d1": "d2", "d2": "d1", "g1": "g2", "g2": "g1", "s": "s"}


# NETLIST

@pytest.mark.parametrize("kit", LOADED, ids=KITS)
def test_netlist_holds_one_neutraliser_a_device(kit):
    pair = DiffPair("nmos", 3.5, 0.5, 6, neutralisers=3)
    lines = diffpair_netlist(kit, pair).splitlines()
    model, unit = kit.models["nmos"], kit.size_unit
    count = "m=3 mult=3" if kit.mismatch_mult else "m=3"
    # Both terminals of a neutraliser are on one drain, so it takes its left one alone, an inner
    # terminal's share. On SKY130 the row's terminals are as wide as the 0.15 um fingers need.
    terminal = {"sky130": 0.33, "sg13g2": 0.38}[kit.name]
    area, perimeter = terminal * 3.5 / 2, terminal + 3.5
    area_unit = "p" if unit else ""
    junctions = f"ad={area:g}{area_unit} as=0 pd={perimeter:g}{unit} ps=0"
    short = f"w=3.5{unit} l={kit.mos_length_min:g}{unit} {junctions} {count}"
    assert f"XNA d2 g1 d2 b {model} {short}" in lines
    assert f"XNB d1 g2 d1 b {model} {short}" in lines
    assert [line.split()[0] for line in lines[1:-1]] == ["XA", "XB", "XD1", "XD2", "XNA", "XNB"]


def test_pair_without_neutralisers_has_none():
    text = diffpair_netlist(load("sky130"), DiffPair("nmos", 3.5, 0.5, 6))
    assert "XN" not in text


def test_name_carries_the_count_last():
    assert DiffPair("nmos", 3.5, 0.5, 6, neutralisers=3).name == "diffpair_n_w3p5_l0p5_f6_r1_n3"
    assert DiffPair("pmos", 1.0, 0.5, 4, 2, 2, 0.6, 1).name == "diffpair_p_w1_l0p5_f4_r2_d2_b0p6_n1"
    assert DiffPair("nmos", 3.5, 0.5, 6, neutralisers=0).name == "diffpair_n_w3p5_l0p5_f6_r1"


@pytest.mark.parametrize("name", KITS)
@pytest.mark.parametrize("count", [-1, 1.5, 2.0, "2", True, None])
def test_bad_neutraliser_count_is_refused(tmp_path, monkeypatch, name, count):
    pair = DiffPair("nmos", 2.0, 0.5, 4, neutralisers=count)
    assert_refused(tmp_path, monkeypatch, name, pair, "neutralisers must be a whole number", diffpair,
                   diffpair_netlist, "pairs", lambda kit: DiffPair("nmos", 2.0, 0.5, 4, neutralisers=1))


# LAYOUT
# The drawn rows are read back from the GDS: each gate with its gate net and length, and each
# terminal with its net, all by connectivity from the labels.

def drawn_rows(kit, layout, cell):
    """Per row from the top, its terminal nets, and per finger its gate net and length in nm."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))

    def polygons(name):
        return l2n.make_polygon_layer(layout.layer(*kit.layers[name]), name)

    diff, poly = polygons("diff"), polygons("poly")
    layers = {name: polygons(name) for name in (*kit.contact_stack, "via1", "met2")}
    gate = poly & diff
    terminals = diff - gate
    l2n.register(terminals, "terminals")

    # connectivity from the terminals and the gates up to met2, and the labels on met1 and met2
    stack = [terminals, *layers.values()]
    for layer in (poly, *stack):
        l2n.connect(layer)
    l2n.connect(poly, layers["cont"])
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    for metal in ("met1", "met2"):
        label = f"{metal}_label"
        l2n.connect(layers[metal], l2n.make_text_layer(layout.layer(*kit.layers[label]), label))
    l2n.extract_netlist()

    def net(layer, box):
        found = l2n.probe_net(layer, box.center())
        return found.name if found else None

    # the ring's tap is diffusion on SG13G2, so only what lies in a row's own diffusion is read
    rows = [polygon.bbox() for polygon in diff.merged().each() if not polygon.holes()]
    found = []
    for row in sorted(rows, key=lambda box: -box.top):
        fingers = sorted((box.left, net(poly, box), box.width()) for box in (polygon.bbox() for polygon in gate.each())
                         if row.contains(box.center()))
        nets = sorted((box.left, net(terminals, box)) for box in (polygon.bbox() for polygon in terminals.each())
                      if row.contains(box.center()))
        found.append(([net for _, net in nets], [(net, length) for _, net, length in fingers]))
    return found


def kind(gate, left, right):
    if gate == "s":
        return "dummy"
    return "neutraliser" if left == right else "pair"


def neighbours(rows):
    """Per drain, each of its terminals as (pair fingers, neutralisers, dummies) beside it, sorted."""
    found = {"d1": [], "d2": []}
    for nets, gates in rows:
        kinds = [kind(gate, nets[index], nets[index + 1]) for index, gate in enumerate(gates)]
        for index, net in enumerate(nets):
            if net in found:
                beside = [kinds[finger] for finger in (index - 1, index) if 0 <= finger < len(kinds)]
                found[net].append(tuple(beside.count(name) for name in ("pair", "neutraliser", "dummy")))
    return {net: sorted(terminals) for net, terminals in found.items()}


def pattern_rows(pair):
    """The pattern's rows in the terms of drawn_rows, with the pattern's own length of each finger."""
    rows = []
    for gates, nets, bar_nets, short in pair.bus_plan()[0]:
        named = ["s" if gate == DUMMY else bar_nets[gate] for gate in gates]
        rows.append((nets, [(gate, index in short) for index, gate in enumerate(named)]))
    return rows


@pytest.fixture(scope="module")
def drawn():
    cells = {}

    def draw(kit, pair):
        key = (kit.name, pair.name)
        if key not in cells:
            layout, cell = diffpair(kit, pair)
            cells[key] = layout, cell, drawn_rows(kit, layout, cell)
        return cells[key]

    return draw


@pytest.mark.parametrize("kit, pair", CASES)
def test_drawn_rows_follow_the_pattern(drawn, kit, pair):
    _, _, rows = drawn(kit, pair)
    short, long = kit.nm(kit.mos_length_min), kit.nm(pair.length)
    expected = [(nets, [(gate, short if neutraliser else long) for gate, neutraliser in fingers])
                for nets, fingers in pattern_rows(pair)]
    assert rows == expected


@pytest.mark.parametrize("kit, pair", CASES)
def test_drawn_neutralisers_stand_on_the_other_drain(drawn, kit, pair):
    _, _, rows = drawn(kit, pair)
    counted = {"g1": 0, "g2": 0}
    fingers = {"g1": 0, "g2": 0}
    for nets, gates in rows:
        for index, (gate, length) in enumerate(gates):
            left, right = nets[index], nets[index + 1]
            if kind(gate, left, right) == "neutraliser":
                assert (left, right, length) == ({"g1": "d2", "g2": "d1"}[gate],) * 2 + (kit.nm(kit.mos_length_min),)
                counted[gate] += 1
            elif kind(gate, left, right) == "pair":
                assert length == kit.nm(pair.length)
                fingers[gate] += 1
    assert counted == {"g1": pair.neutralisers, "g2": pair.neutralisers}
    assert fingers == {"g1": pair.fingers, "g2": pair.fingers}


@pytest.mark.parametrize("kit, pair", CASES)
def test_drawn_drains_see_the_same_neighbours(drawn, kit, pair):
    _, _, rows = drawn(kit, pair)
    found = neighbours(rows)
    assert found["d1"] == found["d2"]
    assert any(terminal[1] for terminal in found["d1"])


@pytest.mark.parametrize("kit, pair", CASES)
def test_second_half_or_row_is_the_first_swapped(drawn, kit, pair):
    """Terminal nets and gates of the second half (one row) or the second row are those of
    the first, with A and B swapped; the one-row parting is an s terminal between dummies."""
    _, _, rows = drawn(kit, pair)
    if pair.rows == 2:
        (first_nets, first_gates), (second_nets, second_gates) = rows
    else:
        nets, gates = rows[0]
        middle = len(gates) // 2
        assert nets[middle] == "s" and gates[middle - 1][0] == gates[middle][0] == "s"
        first_nets, second_nets = nets[:middle], nets[middle + 1:]
        first_gates, second_gates = gates[:middle - 1], gates[middle + 1:]
        first_nets, first_gates = first_nets[pair.dummies:], first_gates[pair.dummies:]
        second_nets, second_gates = second_nets[:len(second_nets) - pair.dummies], \
            second_gates[:len(second_gates) - pair.dummies]
    assert second_nets == [SWAP[net] for net in first_nets]
    assert second_gates == [(SWAP[gate], length) for gate, length in first_gates]


@pytest.mark.parametrize("kit, pair", CASES)
def test_neutralised_pair_is_on_the_grid(drawn, kit, pair):
    layout, cell, _ = drawn(kit, pair)
    assert off_grid(layout, cell, kit.grid) == []


@pytest.mark.parametrize("kit", LOADED, ids=KITS)
def test_neutralised_pair_is_drawn_in_its_ring(tmp_path, kit):
    for pair in (DiffPair("nmos", 3.5, 0.5, 6, neutralisers=3), DiffPair("pmos", 2.0, 0.5, 8, 2, neutralisers=2)):
        assert_drawn_in_its_ring(tmp_path, kit, pair, diffpair, diffpair_netlist)


def test_pattern_alone_gives_the_same_neighbours():
    for pair in neutralised.pairs(load("sky130")):
        rows = [(nets, [gate for gate, _ in fingers]) for nets, fingers in pattern_rows(pair)]
        found = neighbours(rows)
        assert found["d1"] == found["d2"], pair.name
