import re

import klayout.db as kdb
import numpy
import pytest

from tiles.checks.rings import check_ring
from tiles.kits import KITS, load
from tiles.primitives import sweep
from tiles.primitives.guardring import device_region
from tiles.primitives.resarray import ResArray, resarray, resarray_netlist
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
])
def test_bad_array_is_refused_and_nothing_written(tmp_path, monkeypatch, name, spec, words):
    assert_refused(tmp_path, monkeypatch, name, spec, words, resarray, resarray_netlist, "resarrays",
                   lambda kit: ResArray(kit.resistor_width_min, 4.0, ("1",)))


@pytest.mark.parametrize("kit, spec", [
    (SKY130, ResArray(0.35, 0.51, ("1",), dummies=0)),
    (SKY130, ResArray(5.73, 0.51, ("2p", "1"), dummies=4)),
    (SG13G2, ResArray(0.5, 0.5, ("1",), dummies=0)),
    (SG13G2, ResArray(0.5, 0.5, ("2s", "1"), dummies=4)),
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
              ResArray(1.41, 4.0, ("1", "2s"), dummies=2), ResArray(1.41, 4.0, ("1", "2s"), track_width=1.0)]
    assert len({spec.name for spec in arrays}) == len(arrays)
    assert arrays[0].name == "resarray_w1p41_l4_c1_2s"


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


@pytest.mark.parametrize("width", SKY130.resistor_widths)
def test_sky130_heads_hold_the_generators_slots(width):
    spec = ResArray(width, 4.0, ("1", "2s"))
    layout, cell = resarray(SKY130, spec)
    units = len(spec.unit_nets())
    assert head_contacts(SKY130, layout, cell) == [(0.19, 2.0)] * (2 * units * SLOTS[width])


@pytest.mark.parametrize("width", (0.5, 1.41, 5.0))
def test_sg13g2_heads_hold_one_bar_across(width):
    spec = ResArray(width, 4.0, ("1", "2s"))
    layout, cell = resarray(SG13G2, spec)
    units = len(spec.unit_nets())
    assert head_contacts(SG13G2, layout, cell) == [(round(width - 0.14, 3), 0.16)] * (2 * units)
