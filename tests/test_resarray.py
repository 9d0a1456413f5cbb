import dataclasses
import math
import re
import types

import klayout.db as kdb
import numpy
import pytest

from tiles import draws
from tiles.checks.rings import check_ring
from tiles.kits import KITS, Kit, KitError, load
from tiles.primitives import resarray as resarray_module
from tiles.primitives import sweep
from tiles.primitives.guardring import device_region
from tiles.primitives.resarray import (ResArray, resarray, resarray_netlist, track_lengths, track_width_needed,
                                       unit_ohms)
from tiles.primitives.routing import bus_width_min
from cells import assert_refused, closed_ring

SKY130 = load("sky130")
SG13G2 = load("sg13g2")

BUILT_ARRAYS = [pytest.param(kit, spec, id=f"{kit.name}-{spec.name}")
                for kit in map(load, KITS) for spec in sweep.resarrays(kit)]

# connection lists beyond the sweep's
LISTS = [("1",), ("3s",), ("2p", "2p"), ("5s", "2s", "4p"), ("1", "6p", "2s", "8s"), ("7p", "2s")]


# BAD PARAMETERS

@pytest.mark.parametrize("name, spec, words", [
    ("sky130", ResArray(1.41, 4.0, ()), "connection list is empty"),
    ("sky130", ResArray(1.0, 4.0, ("1", "2s")), r"width 1.0 um is not one of the kit's resistor widths \(0.35, 0.69"),
    ("sky130", ResArray(1.4, 4.0, ("1", "2s")), "width 1.4 um is not one of"),
    ("sky130", ResArray(0.35, 0.505, ("1", "2s")), "length under the kit's minimum 0.51 um"),
    ("sky130", ResArray(1.41, 4.002, ("1", "2s")), "off the"),
    ("sky130", ResArray(1.41, 4.0, ("1", "0s")), "connection '0s' is not 1, Ns or Np"),
    ("sky130", ResArray(1.41, 4.0, ("1", "2")), "connection '2' is not 1, Ns or Np"),
    ("sky130", ResArray(1.41, 4.0, ("1", "2q")), "connection '2q' is not"),
    ("sky130", ResArray(1.41, 4.0, ("1", "")), "connection '' is not"),
    ("sky130", ResArray(1.41, 4.0, ("1", 2)), "connection 2 is not"),
    ("sky130", ResArray(1.41, 4.0, ("1", "3s")), "only one resistor may use an odd number"),
    ("sky130", ResArray(1.41, 4.0, ("1", "2s"), dummies=5), "dummies must be 0 to 4"),
    ("sky130", ResArray(1.41, 4.0, ("1", "2s"), track_width=0.315), "track width 0.315 um under 0.32 um"),
    ("sg13g2", ResArray(1.41, 4.0, ()), "connection list is empty"),
    ("sg13g2", ResArray(0.495, 4.0, ("1", "2s")), "width under the kit's minimum 0.5 um"),
    ("sg13g2", ResArray(1.0, 0.495, ("1", "2s")), "length under the kit's minimum 0.5 um"),
    ("sg13g2", ResArray(1.002, 4.0, ("1", "2s")), "off the"),
    ("sg13g2", ResArray(1.0, 4.0, ("1p", "1")), "only one resistor may use an odd number"),
    ("sg13g2", ResArray(1.0, 4.0, ("3p", "1")), "only one resistor may use an odd number"),
    ("sg13g2", ResArray(1.0, 4.0, ("1",), track_width=0.285), "track width 0.285 um under 0.29 um"),
    # tracks: just past the narrowest and the widest track, and the shortest unit
    ("sky130", ResArray(5.73, 4.0, ("1", "2s", "2p"), track_width=1.815), "track width 1.815 um under 1.82 um"),
    ("sg13g2", ResArray(5.0, 4.0, ("1", "2s", "2p"), track_width=1.445), "track width 1.445 um under 1.45 um"),
    ("sky130", ResArray(0.35, 0.51, ("1", "2s", "2p"), track_width=2.6),
     r"track width 2.6 um sets the resistors' wiring 0.25\d* % apart, over 0.25 %.*from 0.32 um"),
    ("sg13g2", ResArray(0.5, 0.5, ("1", "2s", "2p"), track_width=1.565),
     r"track width 1.565 um sets the resistors' wiring 0.25\d* % apart, over 0.25 %.*from 0.29 um"),
    ("sky130", ResArray(1.41, 20.0, ("1", "2s"), track_width=4.005), "track width 4.005 um over the 4 um limit"),
    ("sg13g2", ResArray(1.41, 20.0, ("1", "2s"), track_width=4.005), "track width 4.005 um over the 4 um limit"),
    ("sky130", ResArray(5.73, 2.08, ("1", "2s", "2p", "4s")), "no track up to 4 um keeps.*lengthen the unit"),
    ("sg13g2", ResArray(5.0, 1.065, ("1", "2s", "2p", "4s")), "no track up to 4 um keeps.*lengthen the unit"),
    ("sg13g2", ResArray(5.0, 1.065, ("1", "2s", "2p", "4s"), track_width=4.0), "lengthen the unit"),
    ("sky130", ResArray(1.41, 4.0, ("1", "2s"), track_width=1.002), "off the"),
    ("sg13g2", ResArray(1.41, 4.0, ("1", "2s"), track_width="1.0"), "track width '1.0' is not a number"),
])
def test_bad_array_is_refused_and_nothing_written(tmp_path, monkeypatch, name, spec, words):
    assert_refused(tmp_path, monkeypatch, name, spec, words, resarray, resarray_netlist, "resarrays",
                   lambda kit: ResArray(kit.resistor_width_min, 4.0, ("1",)))


@pytest.mark.parametrize("kit, spec", [
    (SKY130, ResArray(0.35, 0.51, ("1",), dummies=0)),
    (SKY130, ResArray(5.73, 0.51, ("2p", "1"), dummies=4)),
    (SG13G2, ResArray(0.5, 0.5, ("1",), dummies=0)),
    (SG13G2, ResArray(0.5, 0.5, ("2s", "1"), dummies=4)),
    (SG13G2, ResArray(5.0, 0.5, ("2p", "1"), dummies=4)),
], ids=lambda value: getattr(value, "name", str(value)))
def test_smallest_legal_array_is_drawn(tmp_path, kit, spec):
    layout, cell = resarray(kit, spec)
    path = tmp_path / f"{cell.name}.gds"
    layout.write(str(path))
    result = check_ring(path, cell.name, device_region(kit, layout, cell), "b", "p", kit=kit.name)
    assert result.ok, result.reason


def test_names_differ_in_every_parameter():
    arrays = [ResArray(1.41, 4.0, ("1", "2s")), ResArray(1.41, 4.0, ("2s", "1")), ResArray(1.41, 4.0, ("1", "2p")),
              ResArray(0.69, 4.0, ("1", "2s")), ResArray(1.41, 4.5, ("1", "2s")),
              ResArray(1.41, 4.0, ("1", "2s"), dummies=2), ResArray(1.41, 4.0, ("1", "2s"), track_width=1.0),
              ResArray(1.41, 4.0, ("1", "2s"), track_width=0.5)]
    assert len({spec.name for spec in arrays}) == len(arrays)
    assert arrays[0].name == "resarray_w1p41_l4_c1_2s_tc"
    # an explicit track keeps the name it had when 0.5 um was the default
    assert arrays[-1].name == "resarray_w1p41_l4_c1_2s"
    assert arrays[-2].name == "resarray_w1p41_l4_c1_2s_t1"


# TRACK WIDTH

@pytest.mark.parametrize("kit, wide, narrow", [
    (SKY130, ResArray(5.73, 4.0, ("1", "2s", "2p")), ResArray(0.35, 20.0, ("1", "2s", "2p"))),
    (SG13G2, ResArray(5.0, 4.0, ("1", "2s", "2p")), ResArray(0.5, 20.0, ("1", "2s", "2p"))),
], ids=KITS)
def test_short_wide_unit_chooses_wider_tracks_than_a_long_narrow_one(kit, wide, narrow):
    assert unit_ohms(kit, wide.width, wide.length) < unit_ohms(kit, narrow.width, narrow.length) / 20
    assert track_width_needed(kit, wide)[0] > 1.4
    assert track_width_needed(kit, narrow)[0] == bus_width_min(kit)
    assert wide.track(kit) == track_width_needed(kit, wide)[0]
    assert narrow.track(kit) == resarray_module.TRACK_WIDTH_LEAST


@pytest.mark.parametrize("kit, spec, needed, widest", [
    (SKY130, ResArray(5.73, 4.0, ("1", "2s", "2p")), 1.82, 4.0),
    (SG13G2, ResArray(5.0, 4.0, ("1", "2s", "2p")), 1.45, 4.0),
    (SKY130, ResArray(0.35, 0.51, ("1", "2s", "2p")), 0.32, 2.595),
    (SG13G2, ResArray(0.5, 0.5, ("1", "2s", "2p")), 0.29, 1.56),
    (SKY130, ResArray(5.73, 2.085, ("1", "2s", "2p", "4s")), 4.0, 4.0),
    (SG13G2, ResArray(5.0, 1.07, ("1", "2s", "2p", "4s")), 4.0, 4.0),
], ids=lambda value: getattr(value, "name", str(value)))
def test_just_inside_each_track_limit_is_taken(kit, spec, needed, widest):
    assert track_width_needed(kit, spec)[0] == needed
    for width in (needed, widest):
        dataclasses.replace(spec, track_width=width).check(kit)
    assert spec.track(kit) == max(needed, resarray_module.TRACK_WIDTH_LEAST)


def test_unit_estimate_from_the_model_cards():
    # res_high_po_5p73: rsheet 56.46 ohm/um and rcon 68.05; rppd: 260 ohm a square and 2 x 35 ohm um
    assert unit_ohms(SKY130, 5.73, 0.51) == pytest.approx(0.51 * 56.46 + 68.05, rel=1e-4)
    assert unit_ohms(SKY130, 0.35, 0.51) == pytest.approx(0.51 * 1112.41 + 589.99, rel=1e-4)
    assert unit_ohms(SG13G2, 5.0, 0.5) == pytest.approx(260 * 0.5 / 5 + 70 / 5, rel=1e-9)


def test_track_lengths_of_series_and_parallel():
    # one unit alone adds nothing, 2p the distance between its units, 2s its inner node's track over two
    spec = ResArray(5.73, 4.0, ("1", "2s", "2p"))
    pitch = resarray_module.unit_pitch(SKY130, 5730) / 1000
    nets = spec.unit_nets()
    parallel = [index for index, unit in enumerate(nets) if unit[0] == "r2b"]
    series = [index for index, unit in enumerate(nets) if unit[0] == "r1_1"]
    assert track_lengths(SKY130, spec) == pytest.approx(
        [0.0, (max(series) - min(series)) * pitch / 2, (max(parallel) - min(parallel)) * pitch])


def test_tracks_crossed_follow_the_drawn_order():
    # ("2p", "1"): the row runs b, r0, r1, r0, b; at each end r0's track comes first, then r1's
    spec = ResArray(1.41, 4.0, ("2p", "1"))
    assert spec.unit_nets()[1:4] == [("r0b", "r0a"), ("r1b", "r1a"), ("r0b", "r0a")]
    assert resarray_module.tracks_crossed(spec) == [0.0, 2.0]


@pytest.mark.parametrize("kit", [SKY130, SG13G2], ids=KITS)
@pytest.mark.parametrize("resistors", [("1", "4s", "2p"), ("2p", "4s", "1")])
def test_spread_is_the_largest_difference_in_either_order(kit, resistors):
    spec = ResArray(2.85, 4.0, resistors)
    found = resarray_module.wiring(kit, spec, 1.0)
    assert len(set(found)) == 3
    assert resarray_module.wiring_spread(kit, spec, 1.0) == pytest.approx(max(found) - min(found))
    needed = track_width_needed(kit, spec)[0]
    assert resarray_module.wiring_spread(kit, spec, needed) <= resarray_module.TRACK_SHARE
    assert resarray_module.wiring_spread(kit, spec, round(needed - kit.grid, 6)) > resarray_module.TRACK_SHARE


def test_wiring_grows_with_the_tracks_crossed():
    # the heads' met1 runs across every nearer track, so a wider track adds to the far heads
    spec = ResArray(0.5, 0.5, ("1", "2s", "2p"))
    narrow, wide = (resarray_module.wiring(SG13G2, spec, width) for width in (0.5, 2.0))
    assert wide[0] - wide[1] > narrow[0] - narrow[1] > 0


def test_chosen_track_is_drawn(tmp_path):
    spec = ResArray(5.73, 0.51, ("1", "2s", "2p"))
    assert spec.track(SKY130) == 3.615
    layout, cell = resarray(SKY130, spec)
    pins = kdb.Region(cell.begin_shapes_rec(layout.find_layer(*SKY130.layers["met2_pin"])))
    assert {min(box.width(), box.height()) for box in (polygon.bbox() for polygon in pins.each())} == {3615}
    result = closed_ring(tmp_path, SKY130, layout, cell, device_region(SKY130, layout, cell), "p")
    assert result.ok, result.reason


MISSING = object()


def with_table(kit, **changes):
    """The kit with some table values changed, or removed where MISSING."""
    table = types.SimpleNamespace(**{name: getattr(kit.module, name) for name in dir(kit.module)
                                     if name.isupper()})
    for name, value in changes.items():
        if value is MISSING:
            delattr(table, name)
        else:
            setattr(table, name, value)
    return Kit(table)


@pytest.mark.parametrize("kit", [SKY130, SG13G2], ids=KITS)
@pytest.mark.parametrize("changes, words", [
    ({"RESISTOR_SHEET": MISSING}, "gives no RESISTOR_SHEET"),
    ({"RESISTOR_SHEET": "260"}, r"RESISTOR_SHEET is '260', not a positive number"),
    ({"RESISTOR_SHEET": math.nan}, "RESISTOR_SHEET is nan"),
    ({"RESISTOR_SHEET": -260.0}, "RESISTOR_SHEET is -260.0"),
    ({"RESISTOR_SHEET": 0}, "RESISTOR_SHEET is 0"),
    ({"RESISTOR_SHEET": True}, "RESISTOR_SHEET is True"),
    ({"RESISTOR_SHEET": {0.7: 300.0}}, "gives no RESISTOR_SHEET for the 5.(0|73) um resistor"),
    ({"RESISTOR_HEADS": "70"}, "RESISTOR_HEADS is '70'"),
    ({"RESISTOR_HEADS": MISSING}, "gives no RESISTOR_HEADS"),
    ({"MET2_SHEET": MISSING}, "gives no MET2_SHEET"),
    ({"MET2_SHEET": "0.1"}, "MET2_SHEET is '0.1'"),
    ({"MET1_SHEET": MISSING}, "gives no MET1_SHEET"),
    ({"MET1_SHEET": -0.1}, "MET1_SHEET is -0.1"),
])
def test_a_missing_or_garbled_resistance_fails_loudly(kit, changes, words):
    broken = with_table(kit, **changes)
    spec = ResArray(5.73 if kit.resistor_widths else 5.0, 4.0, ("1", "2s"))
    for call in (spec.check, lambda kit: resarray(kit, spec), lambda kit: resarray_netlist(kit, spec)):
        with pytest.raises(KitError, match=words):
            call(broken)
    # a refused draw is drawn again, so the draws must not take the kit's fault for a refusal
    with pytest.raises(KitError):
        draws.draws(broken, 1, seed=1)


def test_a_kit_without_head_resistance_gives_none():
    assert unit_ohms(with_table(SG13G2, RESISTOR_HEADS=None), 5.0, 0.5) == pytest.approx(26.0)
    assert unit_ohms(SG13G2, 5.0, 0.5) == pytest.approx(40.0)


# PATTERN

@pytest.mark.parametrize("spec", sweep.resarrays(SKY130) + [ResArray(1.41, 4.0, entries) for entries in LISTS],
                         ids=lambda spec: spec.name)
def test_every_resistor_centroid_is_the_row_centre(spec):
    nets = spec.unit_nets()
    assert nets[:spec.dummies] == nets[len(nets) - spec.dummies:] == [("b", "b")] * spec.dummies
    places = {}
    for index, (bottom, top) in enumerate(nets):
        if (bottom, top) != ("b", "b"):
            places.setdefault(int(re.match(r"r(\d+)", top).group(1)), []).append(index)
    centre = (len(nets) - 1) / 2
    for resistor, (units, _) in enumerate(spec.connections()):
        found = places[resistor]
        assert len(found) == units
        assert sum(found) / units == centre, (resistor, found)


def resistances(spec):
    """Each resistor's value in units, solved from the netlist's nodes with every unit 1 ohm."""
    nets = [unit for unit in spec.unit_nets() if unit != ("b", "b")]
    nodes = sorted({net for unit in nets for net in unit})
    found = []
    for resistor in range(len(spec.resistors)):
        # 1 A into ra, rb grounded, every other node free
        ground = f"r{resistor}b"
        free = [node for node in nodes if node != ground]
        where = {node: index for index, node in enumerate(free)}
        conductance = numpy.zeros((len(free), len(free)))
        for bottom, top in nets:
            for node, other in ((bottom, top), (top, bottom)):
                if node in where:
                    conductance[where[node], where[node]] += 1
                    if other in where:
                        conductance[where[node], where[other]] -= 1
        # nodes of other resistors are tied to nothing: give them a tiny leak so the matrix solves
        conductance += numpy.eye(len(free)) * 1e-12
        current = numpy.zeros(len(free))
        current[where[f"r{resistor}a"]] = 1.0
        found.append(numpy.linalg.solve(conductance, current)[where[f"r{resistor}a"]])
    return found


@pytest.mark.parametrize("spec", sweep.resarrays(SG13G2) + [ResArray(1.41, 4.0, entries) for entries in LISTS],
                         ids=lambda spec: spec.name)
def test_connections_give_the_unit_counts(spec):
    for resistor, value in enumerate(resistances(spec)):
        assert value == pytest.approx(spec.value(resistor), rel=1e-6), spec.resistors[resistor]


def test_solver_sees_a_broken_chain():
    spec = ResArray(1.41, 4.0, ("1", "4s"))
    assert resistances(spec) == pytest.approx([1.0, 4.0])
    # one unit with both ends on one node leaves the next node hanging: the chain is open
    nets = spec.unit_nets()
    shorted = next(index for index, unit in enumerate(nets) if "r1_2" in unit)
    nets[shorted] = tuple("r1_1" if net == "r1_2" else net for net in nets[shorted])
    broken = ResArray(1.41, 4.0, ("1", "4s"))
    object.__setattr__(broken, "unit_nets", lambda: nets)
    assert resistances(broken)[1] > 1e6


# NETLIST

def test_netlist_ports_and_units():
    spec = ResArray(1.41, 4.0, ("1", "2s", "2p"))
    text = resarray_netlist(SKY130, spec)
    lines = text.splitlines()
    assert lines[0] == f".subckt {spec.name} r0a r0b r1a r1b r2a r2b b"
    assert lines[1] == "XD0 b b b sky130_fd_pr__res_high_po_1p41 l=4"
    assert sum(line.startswith("XR") for line in lines) == 5
    assert "XR3 r0a r0b b sky130_fd_pr__res_high_po_1p41 l=4" in lines
    text = resarray_netlist(SG13G2, ResArray(1.0, 2.0, ("1", "2p"), dummies=0))
    assert "XR1 r0a r0b b rppd w=1u l=2u" in text and "XD" not in text


# CLOSED RINGS ON THE BUILT CELLS

@pytest.mark.parametrize("kit, spec", BUILT_ARRAYS)
def test_every_built_array_has_its_closed_ring(tmp_path, kit, spec):
    layout, cell = resarray(kit, spec)
    region = device_region(kit, layout, cell)
    result = closed_ring(tmp_path, kit, layout, cell, region, "p")
    assert result.ok, (region, result.reason)


# HEAD CONTACTS
# Neither kit deck checks the contacts in a resistor head: a SKY130 head with short slots or none
# at all passes DRC and LVS. The heads are therefore counted here.

SLOTS = {0.35: 1, 0.69: 1, 1.41: 2, 2.85: 4, 5.73: 8}   # licon slots a head, as the kit's generator draws


def head_contacts(kit, layout, cell):
    """Size in um of every contact over the resistor poly, the ring's excluded."""
    poly = kdb.Region(cell.begin_shapes_rec(layout.find_layer(*kit.layers["poly"]))).merged()
    contacts = kdb.Region(cell.begin_shapes_rec(layout.find_layer(*kit.layers["cont"])))
    return sorted((round(box.width() / 1000, 3), round(box.height() / 1000, 3))
                  for box in (polygon.bbox() for polygon in contacts.interacting(poly).each()))


# The row stands upright, so a slot's length runs along x.
@pytest.mark.parametrize("width", SKY130.resistor_widths)
def test_sky130_heads_hold_the_generators_slots(width):
    spec = ResArray(width, 4.0, ("1", "2s"))
    layout, cell = resarray(SKY130, spec)
    units = len(spec.unit_nets())
    assert head_contacts(SKY130, layout, cell) == [(2.0, 0.19)] * (2 * units * SLOTS[width])


@pytest.mark.parametrize("width", (0.5, 1.41, 5.0))
def test_sg13g2_heads_hold_one_bar_across(width):
    spec = ResArray(width, 4.0, ("1", "2s"))
    layout, cell = resarray(SG13G2, spec)
    units = len(spec.unit_nets())
    assert head_contacts(SG13G2, layout, cell) == [(0.16, round(width - 0.14, 3))] * (2 * units)


@pytest.mark.parametrize("kit", [SKY130, SG13G2], ids=KITS)
def test_row_stands_upright(kit):
    # Magic's resistance extraction treats the lower and upper heads of a row drawn across alike
    # only when the row stands upright: bodies run along x, units are stacked along y
    spec = ResArray(1.41, 4.0, ("1", "2s", "2p"))
    layout, cell = resarray(kit, spec)
    body = kdb.Region(cell.begin_shapes_rec(layout.find_layer(*kit.layers["resistor_body"]))).merged()
    boxes = [polygon.bbox() for polygon in body.each()]
    assert len(boxes) == len(spec.unit_nets())
    assert all((box.width(), box.height()) == (4000, 1410) for box in boxes)
