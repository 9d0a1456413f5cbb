import collections
import json
import math
import pathlib

import klayout.db as kdb
import pytest

from tiles.checks import junctions
from tiles.kits import load
from tiles.logamp import circuit
from tiles.primitives.diffpair import PORTS, diffpair, diffpair_netlist
from tiles.primitives.resarray import resarray

ROOT = pathlib.Path(__file__).resolve().parent.parent
RESULTS = ROOT / "doc" / "studies" / "cells" / "sky130.json"
NODE = "voutp"
FACTOR = 1.5
PAIR = "diffpair_n_w3p5_l0p5_f6_r1_n3"
ROUT = "resarray_w1p41_l10p08_c2p_2p_tc"

# SKY130 EXTRACTION FIGURES
# From sky130A.tech, extract style ngspice, in aF/um^2 for areas and aF/um for edges. A sidewall
# rule couples two facing edges of length L at a gap d by C L / (d + offset).
LI_AREA, LI_EDGE, LI_SIDEWALL = 36.99, 40.70, (25.5, 0.14)
MET1_AREA, MET1_EDGE, MET1_SIDEWALL = 25.78, 40.57, (44.0, 0.25)
MET2_AREA, MET2_EDGE, MET2_SIDEWALL = 17.5, 37.76, (50.0, 0.3)
LI_OVER_POLY, LI_EDGE_ON_POLY = 94.16, 51.85
MET1_OVER_POLY, MET1_EDGE_ON_POLY = 44.81, 46.72
MET2_OVER_MET1, MET2_EDGE_ON_MET1, MET1_EDGE_ON_MET2 = 133.86, 67.05, 48.19
# Magic spreads an edge's fringe over the distance x from it as (2/pi) atan(k x), with k the
# layers' area figure times FRINGE_MULT (ExtTech.c), so k = 0.74/um from li to the substrate.
# The fringe stops at the next shape on the edge's own layer, or at the side halo.
FRINGE_MULT = 0.02
HALO = 8.0                       # sidehalo, um

# SKY130 JUNCTIONS
# sky130_fd_pr__nfet_01v8 at tt: sw_nsd_pw_cj in parameters_fet_tt.spice, the rest from the
# model bins at w=3.5 (l=0.15 and l=0.5 alike) in models_fet.spice
CJS = 1.35                       # fF/um^2
MJS, PBS = 0.44, 0.729
CJSWS = 0.0367354                # fF/um
MJSWS, PBSWS = 9e-4, 0.2
OUTPUT_V = 1.518                 # voutp at the study's tt operating point, against vss


class HandSumError(Exception):
    pass


def spread(k, near, far):
    """Share of an edge's fringe that lands between near and far um from the edge."""
    return 2 / math.pi * (math.atan(k * far) - math.atan(k * near))


def sidewall(rule, length, gap):
    coefficient, offset = rule
    return coefficient * length / (gap + offset)


def added_ff(results, node):
    """The study's in-cell capacitance of a node, in fF."""
    try:
        value = results["nodes"][node]["added_ff"]
    except (KeyError, TypeError):
        raise HandSumError(f"the results hold no added_ff of node {node}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise HandSumError(f"node {node}: added_ff {value!r} is no number")
    return float(value)


def study_figure(path, node):
    """The in-cell capacitance of a node in fF from the study's results file."""
    if not path.is_file():
        raise HandSumError(f"no results {path}: run make -C doc/studies/cells KIT=sky130")
    try:
        results = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise HandSumError(f"{path}: {error}") from None
    return added_ff(results, node)


def within_factor(measured, hand, factor=FACTOR):
    """measured / hand, which must lie between 1 / factor and factor."""
    if measured <= 0 or hand <= 0:
        raise HandSumError(f"measured {measured:g} fF and hand sum {hand:g} fF must both be positive")
    ratio = measured / hand
    if not 1 / factor <= ratio <= factor:
        raise HandSumError(f"measured {measured:.2f} fF is {ratio:.3f} times the hand sum {hand:.2f} fF, "
                           f"past a factor of {factor:g}")
    return ratio


# HAND SUM
def pair_drain_af():
    """d2 of one summing pair against each net it couples to, in aF.

    Row of 22 fingers, 0.5 long but 0.15 at the neutralisers (poly.1a), on terminals 0.33
    wide, so that the 0.27 poly heads of the neutralisers keep poly.2 0.21 apart. d2 holds 7
    of the 23 terminals. Of their 14 sides, 6 face s across a g2 gate, 6 face another d2 terminal
    across a neutraliser on g1, and 2 face s across a dummy gate. The buses run d1, d2, s
    from the row down, 0.5 wide, 0.28 apart and 16.42 long.
    """
    found = collections.Counter()

    # LI
    # columns 0.17 wide (li.1) and 3.39 long over d2's own diffusion, so without area terms;
    # 0.66 from s's column across a gate (0.33 + 0.5 - 0.17), 0.08 from the gate's edge
    column = 3.39
    found["s"] += 8 * sidewall(LI_SIDEWALL, column, 0.66)        # 8 x 25.5 x 3.39 / 0.80 = 864
    onto_poly = FRINGE_MULT * LI_OVER_POLY                        # 1.88/um
    edge = LI_EDGE_ON_POLY * column                               # 51.85 x 3.39 = 175.8
    found["g2"] += 6 * edge * spread(onto_poly, 0.08, 0.58)      # x 0.433, 457
    found["g1"] += 6 * edge * spread(onto_poly, 0.08, 0.23)      # x 0.165, 174, before d2's next column at 0.31
    found["s"] += 2 * edge * spread(onto_poly, 0.08, 0.58)       # dummies, 152

    # column ends: the tops 0.71 under g1's li bar, the bottoms over 0.055 of own diffusion
    found["g1"] += 7 * sidewall(LI_SIDEWALL, 0.17, 0.71)         # 7 x 25.5 x 0.17 / 0.85 = 36
    to_substrate = FRINGE_MULT * LI_AREA                          # 0.74/um
    ends = spread(to_substrate, 0.055, HALO) + spread(to_substrate, 0.055, 0.71)   # 0.868 + 0.282
    found["b"] += 7 * 0.17 * LI_EDGE * ends                       # 56

    # MET1
    # strips 0.26 wide (via1 0.15 + 2 x via.4a 0.055) and 5.075 long, from the d2 bus at -1.74
    # to 3.335, 0.57 from s's strips and 0.22 from each other across a neutraliser. A strip's
    # edge is 0.035 inside its diffusion and runs beside the gate poly from -0.13 to 3.335.
    strip = 5.075
    found["s"] += 8 * sidewall(MET1_SIDEWALL, strip, 0.57)       # 8 x 44 x 5.075 / 0.82 = 2179
    onto_poly = FRINGE_MULT * MET1_OVER_POLY                      # 0.90/um
    edge = MET1_EDGE_ON_POLY * 3.465                              # 46.72 x 3.465 = 161.9
    found["g2"] += 6 * edge * spread(onto_poly, 0.035, 0.535)    # x 0.265, 257
    found["g1"] += 6 * edge * spread(onto_poly, 0.035, 0.185)    # x 0.085, 82
    found["s"] += 2 * edge * spread(onto_poly, 0.035, 0.535)     # dummies, 86
    found["g1"] += 7 * sidewall(MET1_SIDEWALL, 0.26, 0.84)       # strip tops 0.84 under g1's rail, 74

    # below the diffusion the strips lie 1.74 over the field, their ends 1.14 above the ring
    to_substrate = FRINGE_MULT * MET1_AREA                        # 0.52/um
    found["b"] += 7 * 0.26 * 1.74 * MET1_AREA                     # 82
    found["b"] += 1.74 * MET1_EDGE * (8 * spread(to_substrate, 0, 0.57) + 6 * spread(to_substrate, 0, 0.22))  # 133
    found["b"] += 7 * (sidewall(MET1_SIDEWALL, 0.26, 1.14) + 0.26 * MET1_EDGE * spread(to_substrate, 0, 1.14))  # 83

    # MET1 UNDER THE BUSES
    # d2's strips cross under the d1 bus, 0.26 x 0.5 each. The bus's lower edge spreads over
    # the 0.28 gap to the d2 bus, its upper edge over the 3.885 of strip above it.
    between = FRINGE_MULT * MET2_OVER_MET1                        # 2.68/um
    found["d1"] += 7 * 0.26 * 0.5 * MET2_OVER_MET1                # 122
    edges = spread(between, 0, 0.28) + spread(between, 0, 3.885)   # 0.410 + 0.939
    found["d1"] += 7 * 0.26 * MET2_EDGE_ON_MET1 * edges           # 122.0 x 1.348 = 165
    # each strip's two edges under the d1 bus spread up to the next strip, s at 0.57 or d2 at 0.22
    found["d1"] += 0.5 * MET1_EDGE_ON_MET2 * (8 * spread(between, 0, 0.57) + 6 * spread(between, 0, 0.22))  # 171

    # s's 9 strips cross under the d2 bus. Of their 16 edges there, 8 face a d2 strip 0.57
    # away and the others the next s strip 1.40 (4), 1.88 (2) or 2.36 (2) away, because d1's
    # strips stop at their own bus. The strips at the row's ends have their outer edge at the bus's end.
    found["s"] += 9 * 0.26 * 0.5 * MET2_OVER_MET1                 # 157
    found["s"] += 2 * 9 * 0.26 * MET2_EDGE_ON_MET1 * spread(between, 0, 0.28)  # 129
    found["s"] += 0.5 * MET1_EDGE_ON_MET2 * (8 * spread(between, 0, 0.57) + 4 * spread(between, 0, 1.40)
                                            + 2 * spread(between, 0, 1.88) + 2 * spread(between, 0, 2.36))  # 288

    # MET2
    bus = 16.42
    found["d1"] += sidewall(MET2_SIDEWALL, bus, 0.28)             # 50 x 16.42 / 0.58 = 1416
    found["s"] += sidewall(MET2_SIDEWALL, bus, 0.28)              # 1416
    to_substrate = FRINGE_MULT * MET2_AREA                        # 0.35/um
    found["b"] += (bus * 0.5 - 16 * 0.26 * 0.5) * MET2_AREA       # the 6.13 um^2 over neither strip, 107
    found["b"] += 2 * bus * MET2_EDGE * spread(to_substrate, 0, 0.28)  # 77
    found["b"] += 2 * 0.5 * MET2_EDGE * spread(to_substrate, 0, HALO)  # ends, 30
    return found


def rout_head_af():
    """r0b of R_O against each net it couples to, in aF.

    Six rows of units 1.41 wide at a 1.62 pitch (poly.2 0.21 between them): a dummy on b,
    r0, r1, r1, r0 and a dummy. r0b has two heads, each beside a dummy's head and an r1b
    head, joined by a met2 track 0.5 wide and 6.23 long that crosses over r1b's met1.
    """
    found = collections.Counter()

    # HEADS
    # A head is Magic's poly resistor contact xpc, 2.16 long (the 2.08 of poly plus li.5's
    # 0.08 into the body) by 1.41. It counts as li (allli) and lies on the poly and the li
    # plane, so li's figures apply twice, once on each plane.
    head = 2.16
    to_substrate = FRINGE_MULT * LI_AREA                          # 0.74/um
    found["r1b"] += 2 * 2 * sidewall(LI_SIDEWALL, head, 0.21)     # 4 x 25.5 x 2.16 / 0.35 = 629
    found["b"] += 2 * 2 * sidewall(LI_SIDEWALL, head, 0.21)       # the dummies' heads, 629
    found["b"] += 2 * 2 * head * 1.41 * LI_AREA                   # 451
    found["b"] += 2 * 2 * 2 * head * LI_EDGE * spread(to_substrate, 0, 0.21)  # sides, 69
    found["b"] += 2 * 2 * 1.41 * LI_EDGE * spread(to_substrate, 0, 1.375)     # ends, 1.375 from the ring, 116
    found["b"] += 2 * sidewall(LI_SIDEWALL, 1.41, 1.375)          # the ring's li, 47

    # MET1
    # rows 2.59 long (-0.045 to 2.545) and 1.37 wide, 0.25 from r1b's rows and from the
    # ring's met1 over the dummies (2.09 of it), their ends 0.91 from the ring
    found["r1b"] += 2 * sidewall(MET1_SIDEWALL, 2.59, 0.25)       # 2 x 44 x 2.59 / 0.5 = 456
    found["b"] += 2 * sidewall(MET1_SIDEWALL, 2.09, 0.25)         # 368
    found["b"] += 2 * sidewall(MET1_SIDEWALL, 1.37, 0.91)         # 104
    found["b"] += 2 * 0.465 * 1.37 * MET1_AREA                    # past the head, 33
    found["b"] += 2 * 1.37 * MET1_EDGE * spread(FRINGE_MULT * MET1_AREA, 0, 0.91)  # 31

    # MET2
    # the track from 2.045 to 2.545, 0.14 from r1b's track over 2.99, with r1b's met1 rows
    # reaching 2.09 left of it and stopping 0.25 short of r0b's rows
    between = FRINGE_MULT * MET2_OVER_MET1                        # 2.68/um
    found["r1b"] += sidewall(MET2_SIDEWALL, 2.99, 0.14)           # 50 x 2.99 / 0.44 = 340
    found["r1b"] += 2 * 0.5 * 1.37 * MET2_OVER_MET1               # 183
    found["r1b"] += 2 * 1.37 * MET2_EDGE_ON_MET1 * (spread(between, 0, 2.09) + spread(between, 0, 0.14))  # 205
    found["r1b"] += 4 * 0.5 * MET1_EDGE_ON_MET2 * spread(between, 0, 0.25)  # 36
    to_substrate = FRINGE_MULT * MET2_AREA                        # 0.35/um
    found["b"] += (0.5 * 6.23 - 2 * 1.37) * MET2_AREA             # 7
    # both sides (6.23, and the 3.24 of the right one clear of r1b's track) and both ends,
    # less what the met1 rows under the left side take
    found["b"] += MET2_EDGE * ((6.23 + 3.24 + 1.0) * spread(to_substrate, 0, HALO)
                               - 4 * 1.37 * spread(to_substrate, 0, 2.09))  # 226
    return found


def junction_ff(area, perimeter, width):
    """A reverse-biased drain junction at OUTPUT_V: area and perimeter as a netlist writes them,
    the perimeter including the gate edge (permod=1), which the model takes off."""
    bottom = CJS * area * (1 + OUTPUT_V / PBS) ** -MJS
    side = CJSWS * (perimeter - width) * (1 + OUTPUT_V / PBSWS) ** -MJSWS
    return bottom + side


def hand_sum_ff():
    """voutp: d2 of the four summing pairs and r0b of R_O.

    Magic's capacitance-only extraction writes each finger's share of d2's diffusion as the
    rendered netlist does (6.35 um^2, 42.13 um), and on one neutraliser the whole of d2's
    drawn diffusion once more, 7 terminals of 0.33 x 3.5 (as=8.085 ps=53.62). Each pair's
    copy so holds 14.44 um^2 of junction on voutp where the drawing has 8.085, and the hand
    sum takes the difference from the schematic as Magic writes it. Every net that voutp
    couples to is held at AC ground in the study, so each coupling counts in full.
    """
    wiring = 4 * sum(pair_drain_af().values()) / 1000 + sum(rout_head_af().values()) / 1000
    return wiring + 4 * junction_ff(8.085, 53.62, 3.5)


def test_the_hand_sum():
    assert {net: round(value) for net, value in pair_drain_af().items()} == {
        "s": 5269, "d1": 1872, "g2": 714, "g1": 365, "b": 567}
    assert {net: round(value) for net, value in rout_head_af().items()} == {"r1b": 1850, "b": 2081}
    assert junction_ff(8.085, 53.62, 3.5) == pytest.approx(8.488, abs=0.001)
    assert hand_sum_ff() == pytest.approx(73.0, abs=0.1)


def test_voutp_in_cell_capacitance_within_the_factor_of_the_hand_sum():
    within_factor(study_figure(RESULTS, NODE), hand_sum_ff())


# THE FACTOR
@pytest.mark.parametrize("ratio, passes", [(1.49, True), (1.51, False), (1 / 1.49, True), (1 / 1.51, False)],
                         ids=["measured 1.49 times", "measured 1.51 times", "hand 1.49 times", "hand 1.51 times"])
def test_the_factor_holds_both_ways(ratio, passes):
    hand = 73.0
    if passes:
        assert within_factor(hand * ratio, hand) == pytest.approx(ratio)
        return
    with pytest.raises(HandSumError, match="past a factor of 1.5"):
        within_factor(hand * ratio, hand)


@pytest.mark.parametrize("measured, hand", [(0.0, 73.0), (-5.0, 73.0), (73.0, 0.0)])
def test_a_figure_of_no_capacitance_fails(measured, hand):
    with pytest.raises(HandSumError, match="must both be positive"):
        within_factor(measured, hand)


# THE STUDY'S FIGURE
@pytest.mark.parametrize("results, words", [
    ({"nodes": {"voutn": {"added_ff": 70.0}}}, "no added_ff of node voutp"),
    ({"nodes": {"voutp": {"extracted_ff": 660.0}}}, "no added_ff of node voutp"),
    ({"kit": "sky130"}, "no added_ff of node voutp"),
    ({"nodes": {"voutp": {"added_ff": "70"}}}, "added_ff '70' is no number"),
    ({"nodes": {"voutp": {"added_ff": float("nan")}}}, "added_ff nan is no number"),
], ids=["other node only", "no added_ff", "no nodes", "text", "not finite"])
def test_results_without_the_node_figure_fail(tmp_path, results, words):
    path = tmp_path / "sky130.json"
    path.write_text(json.dumps(results))
    with pytest.raises(HandSumError, match=words):
        study_figure(path, NODE)


def test_missing_or_garbled_results_fail(tmp_path):
    path = tmp_path / "sky130.json"
    with pytest.raises(HandSumError, match="no results"):
        study_figure(path, NODE)
    path.write_text('{"nodes": {"voutp": {"added_ff": 70.0}')
    with pytest.raises(HandSumError, match="sky130.json: Expecting"):
        study_figure(path, NODE)


# THE DRAWING
def net_regions(kit, layout, cell):
    """{net: {layer: merged region}} of a drawn cell, joined through its cuts as Magic joins them;
    sd is the diffusion outside the gates and poly leaves out the resistor bodies."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    drawn = {name: l2n.make_layer(layout.layer(*kit.layers[name]), f"drawn_{name}")
             for name in ("diff", "tap", "poly", "resistor_body", "cont", "li", "mcon", "met1", "via1", "met2")}
    conductors = {"sd": drawn["diff"] - drawn["poly"], "poly": drawn["poly"] - drawn["resistor_body"],
                  **{name: drawn[name] for name in ("tap", "li", "met1", "met2")}}
    for name in ("sd", "poly"):
        l2n.register(conductors[name], name)
    layers = {**drawn, **conductors}
    for below, above in (("sd", "cont"), ("tap", "cont"), ("poly", "cont"), ("cont", "li"), ("li", "mcon"),
                         ("mcon", "met1"), ("met1", "via1"), ("via1", "met2")):
        l2n.connect(layers[below], layers[above])
    for name in ("sd", "tap", "poly", "cont", "li", "mcon", "met1", "via1", "met2"):
        l2n.connect(layers[name])
    for metal in ("li", "met1", "met2"):
        l2n.connect(layers[metal], l2n.make_text_layer(layout.layer(*kit.layers[f"{metal}_label"]), f"{metal}_label"))
    l2n.extract_netlist()
    return {net.expanded_name(): {name: l2n.shapes_of_net(net, region, True).merged()
                                  for name, region in conductors.items()}
            for net in l2n.netlist().circuit_by_name(cell.name).each_net()}


def facings(first, second, reach):
    """{gap: facing length} in um of first's edges that face second's within reach um."""
    found = collections.Counter()
    for pair in first.separation_check(second, round(reach * 1000), False, kdb.Metrics.Projection).each():
        found[round(pair.distance() / 1000, 3)] += pair.first.length() / 1000
    return {gap: round(length, 3) for gap, length in found.items()}


def sizes(region):
    """Sorted (width, height) in um of a region's pieces."""
    return sorted((box.width() / 1000, box.height() / 1000) for box in (piece.bbox() for piece in region.each()))


@pytest.fixture(scope="module")
def drawn():
    kit = load("sky130")
    cells = {instance.spec.name: instance for instance in circuit.logamp(circuit.Sizing.load("sky130"))}
    found = {}
    for name, draw in ((PAIR, diffpair), (ROUT, resarray)):
        layout, cell = draw(kit, cells[name].spec)
        found[name] = net_regions(kit, layout, cell)
    return found


def test_voutp_is_d2_of_the_four_summing_pairs_and_r0b_of_r_o():
    found = []
    for instance in circuit.logamp(circuit.Sizing.load("sky130")):
        ports = PORTS if instance.kind == "diffpair" else instance.spec.ports
        found += [(instance.name, instance.spec.name, port) for port, net in zip(ports, instance.nets) if net == NODE]
    assert sorted(found) == [("rout", ROUT, "r0b"), *((f"sum{path}", PAIR, "d2") for path in range(1, 5))]


def test_the_summing_pair_row_as_the_hand_sum_takes_it():
    instance = next(each for each in circuit.logamp(circuit.Sizing.load("sky130")) if each.spec.name == PAIR)
    gates, nets, _ = instance.spec.row_pattern(0)
    sides = collections.Counter()
    for terminal, net in enumerate(nets):
        if net == "d2":
            sides.update((gates[finger], nets[other]) for finger, other in ((terminal - 1, terminal - 1),
                                                                             (terminal, terminal + 1)))
    assert sides == {(1, "s"): 6, ("nA", "d2"): 6, ("dummy", "s"): 2}


def test_the_drawn_summing_pair_has_the_hand_dimensions(drawn):
    nets = drawn[PAIR]
    d2, s, d1 = nets["d2"], nets["s"], nets["d1"]
    assert (d2["sd"].area() / 1e6, d2["sd"].perimeter() / 1e3) == pytest.approx((8.085, 53.62))
    assert sizes(d2["sd"]) == [(0.33, 3.5)] * 7
    assert sizes(d2["li"]) == [(0.17, 3.39)] * 7
    assert sizes(d2["met1"]) == [(0.26, 5.075)] * 7
    assert sizes(d2["met2"]) == [(16.42, 0.5)]
    assert facings(d2["li"], s["li"], 0.7) == pytest.approx({0.66: 8 * 3.39})
    assert facings(d2["met1"], s["met1"], 0.7) == pytest.approx({0.57: 8 * 5.075})
    assert facings(d2["met2"], d1["met2"], 0.5) == pytest.approx({0.28: 16.42})
    assert facings(d2["met2"], s["met2"], 0.5) == pytest.approx({0.28: 16.42})
    assert facings(d2["li"], d2["li"], 0.4) == pytest.approx({0.31: 3 * 3.39})
    assert facings(d2["met1"], d2["met1"], 0.3) == pytest.approx({0.22: 3 * 5.075})
    assert facings(d2["li"], nets["g1"]["li"], 0.8) == pytest.approx({0.71: 7 * 0.17})
    assert facings(d2["met1"], nets["g1"]["met1"], 1.0) == pytest.approx({0.84: 7 * 0.26})
    assert facings(d2["met1"], nets["b"]["met1"], 1.2) == pytest.approx({1.14: 7 * 0.26})
    assert (d2["met1"] & d1["met2"]).area() / 1e6 == pytest.approx(7 * 0.13)
    assert (s["met1"] & d2["met2"]).area() / 1e6 == pytest.approx(9 * 0.13)


def test_the_drawn_r_o_has_the_hand_dimensions(drawn):
    nets = drawn[ROUT]
    r0b, r1b, b = nets["r0b"], nets["r1b"], nets["b"]
    assert sizes(r0b["li"]) == [(2.16, 1.41)] * 2
    assert facings(r0b["li"], r1b["li"], 0.3) == pytest.approx({0.21: 2 * 2.16})
    assert facings(r0b["li"], b["li"], 1.4) == pytest.approx({0.21: 2 * 2.16, 1.375: 2 * 1.41})
    assert sizes(r0b["met1"]) == [(2.59, 1.37)] * 2
    assert facings(r0b["met1"], r1b["met1"], 0.3) == pytest.approx({0.25: 2 * 2.59})
    assert facings(r0b["met1"], b["met1"], 1.0) == pytest.approx({0.25: 2 * 2.09, 0.91: 2 * 1.37})
    assert sizes(r0b["met2"]) == [(0.5, 6.23)]
    assert facings(r0b["met2"], r1b["met2"], 0.3) == pytest.approx({0.14: 2.99})
    assert (r0b["met2"] & r1b["met1"]).area() / 1e6 == pytest.approx(1.37)


def test_the_rendered_pair_holds_the_shares_of_d2():
    kit = load("sky130")
    instance = next(each for each in circuit.logamp(circuit.Sizing.load("sky130")) if each.spec.name == PAIR)
    found = junctions.totals(diffpair_netlist(kit, instance.spec), PAIR, "the rendered netlist")["d2"]
    assert found == pytest.approx({"area": 6.3525, "perimeter": 42.13})
