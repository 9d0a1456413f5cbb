import re

import pytest

from tiles.checks.rings import check_ring
from tiles.kits import KITS, load
from tiles.primitives import sweep
from tiles.primitives.devices import DUMMY
from tiles.primitives.draw import ParameterError, new_canvas
from tiles.primitives.guardring import RING, device_region, ring_hole
from tiles.primitives.mirror import Mirror, mirror, mirror_netlist
from cells import assert_drawn_in_its_ring, assert_refused, assert_refused_for_tap_distance, closed_ring

SKY130 = load("sky130")
SG13G2 = load("sg13g2")

BUILT_MIRRORS = [pytest.param(kit, spec, id=f"{kit.name}-{spec.name}")
                 for kit in map(load, KITS) for spec in sweep.mirrors(kit)]

# ratio lists beyond the sweep's, for the pattern
PATTERNS = [
    Mirror("nmos", 1.0, 0.5, (1, 2)),
    Mirror("nmos", 1.0, 0.5, (3, 2, 2, 6)),
    Mirror("nmos", 1.0, 0.5, (2, 6, 4, 1)),
    Mirror("nmos", 1.0, 0.5, (5, 1, 3), rows=2),
    Mirror("nmos", 1.0, 0.5, (1, 2, 4, 13), rows=2, dummies=0),
]


# BAD PARAMETERS

@pytest.mark.parametrize("name, spec, words", [
    ("sky130", Mirror("nmos", 1.0, 0.5, (1, 0)), "ratio 0 is not a positive whole number"),
    ("sky130", Mirror("nmos", 1.0, 0.5, (0, 2)), "ratio 0 is not a positive whole number"),
    ("sky130", Mirror("pmos", 1.0, 0.5, (2, -2)), "ratio -2 is not a positive whole number"),
    ("sky130", Mirror("nmos", 1.0, 0.5, (2, 1.5)), "ratio 1.5 is not a positive whole number"),
    ("sky130", Mirror("nmos", 1.0, 0.5, ()), "at least one drain"),
    ("sky130", Mirror("nmos", 1.0, 0.5, (1, 1)), "only one ratio may be odd"),
    ("sky130", Mirror("nmos", 1.0, 0.5, (1, 2, 4, 13)), "only one ratio may be odd"),
    ("sky130", Mirror("nmos", 1.0, 0.5, (2, 1.5), rows=2), "ratio 1.5 is not a positive whole number"),
    ("sky130", Mirror("nmos", 1.0, 0.5, (1, 2), rows=3), "rows must be"),
    ("sky130", Mirror("nmos", 0.415, 0.5, (1, 2)), "finger width under the kit's minimum 0.42 um"),
    ("sky130", Mirror("nmos", 1.0, 0.5, (1, 2), dummies=5), "dummies must be 0 to 4"),
    ("sky130", Mirror("nmos", 1.0, 0.5, (1, 2), bus_width=0.315), "bus width 0.315 um under 0.32"),
    ("sky130", Mirror("nfet", 1.0, 0.5, (1, 2)), "device must be"),
    ("sg13g2", Mirror("pmos", 1.0, 0.5, (1, 0)), "ratio 0 is not a positive whole number"),
    ("sg13g2", Mirror("pmos", 1.0, 0.5, (2, "3"), rows=2), "ratio '3' is not a positive whole number"),
    ("sg13g2", Mirror("nmos", 0.295, 0.13, (1, 2)), "finger width under the kit's minimum 0.3 um"),
    ("sg13g2", Mirror("nmos", 1.0, 0.125, (1, 2)), "length under the kit's minimum 0.13 um"),
    ("sg13g2", Mirror("nmos", 1.0, 0.5, (1, 2), bus_width=0.285), "bus width 0.285 um under 0.29 um"),
    ("sg13g2", Mirror("nmos", 1.0, 0.502, (1, 2)), "off the"),
])
def test_bad_mirror_is_refused_and_nothing_written(tmp_path, monkeypatch, name, spec, words):
    assert_refused(tmp_path, monkeypatch, name, spec, words, mirror, mirror_netlist, "mirrors",
                   lambda kit: Mirror("nmos", 1.0, 0.5, (1, 2)))


@pytest.mark.parametrize("kit, spec", [
    (SKY130, Mirror("nmos", 0.42, 0.15, (1, 2), dummies=0, bus_width=0.32)),
    (SKY130, Mirror("pmos", 0.42, 0.15, (1, 1), rows=2, dummies=4)),
    (SG13G2, Mirror("nmos", 0.3, 0.13, (1, 2), dummies=0, bus_width=0.29)),
    (SG13G2, Mirror("pmos", 0.3, 0.13, (1, 1), rows=2, dummies=4, bus_width=0.29)),
], ids=lambda value: getattr(value, "name", str(value)))
def test_smallest_legal_mirror_is_drawn(tmp_path, kit, spec):
    layout, cell = mirror(kit, spec)
    path = tmp_path / f"{cell.name}.gds"
    layout.write(str(path))
    result = check_ring(path, cell.name, device_region(kit, layout, cell), "b", RING[spec.device], kit=kit.name)
    assert result.ok, result.reason


# LATCH-UP TAP DISTANCE
# Largest two-row mirror the check takes and the next size up, one grid step or one unit apart,
# found by the search in tiles.reach. Many units leave the hole's height to meet the limit, and
# wide fingers its width.
EDGES = [
    ("sky130", Mirror("pmos", 9.505, 0.5, (4, 8, 8, 8, 8), rows=2),
     Mirror("pmos", 9.51, 0.5, (4, 8, 8, 8, 8), rows=2)),
    ("sky130", Mirror("nmos", 10.0, 0.5, (4, 4, 4, 2, 2), rows=2),
     Mirror("nmos", 10.0, 0.5, (4, 4, 4, 2, 3), rows=2)),
    ("sg13g2", Mirror("nmos", 13.155, 0.5, (4, 8, 8, 8, 8), rows=2),
     Mirror("nmos", 13.16, 0.5, (4, 8, 8, 8, 8), rows=2)),
    ("sg13g2", Mirror("pmos", 14.0, 0.5, (4, 4, 4, 2, 5), rows=2),
     Mirror("pmos", 14.0, 0.5, (4, 4, 4, 2, 6), rows=2)),
]
EDGE_IDS = [f"{name}-{inside.name}" for name, inside, _ in EDGES]


@pytest.mark.parametrize("name, inside, past", EDGES, ids=EDGE_IDS)
def test_mirror_just_inside_the_tap_distance_is_drawn(tmp_path, name, inside, past):
    assert_drawn_in_its_ring(tmp_path, load(name), inside, mirror, mirror_netlist)


@pytest.mark.parametrize("name, inside, past", EDGES, ids=EDGE_IDS)
def test_mirror_just_past_the_tap_distance_is_refused_by_its_check(name, inside, past):
    assert_refused_for_tap_distance(load(name), past, mirror, mirror_netlist)


@pytest.mark.parametrize("name, inside, past", EDGES, ids=EDGE_IDS)
def test_ring_refuses_the_same_mirror_without_the_check(monkeypatch, name, inside, past):
    monkeypatch.setattr(Mirror, "check_reach", lambda self, kit, where: None)
    with pytest.raises(ParameterError, match="devices lie over"):
        mirror(load(name), past)


# the outline that the check lays must give the hole that the drawn rows give
@pytest.mark.parametrize("kit, spec", [(kit, spec) for kit in map(load, KITS) for spec in sweep.mirrors(kit)]
                         + [(load(name), spec) for name, inside, past in EDGES for spec in (inside, past)],
                         ids=lambda value: getattr(value, "name", value))
def test_check_and_drawing_find_one_hole(kit, spec):
    canvas = new_canvas(kit, spec.name)
    spec.draw_rows(canvas)
    assert spec.ring_hole(kit) == ring_hole(canvas)


def test_names_differ_in_every_parameter():
    mirrors = [Mirror("nmos", 1.0, 0.5, (1, 2)), Mirror("nmos", 1.0, 0.5, (2, 1)),
               Mirror("nmos", 1.0, 0.5, (1, 2), rows=2), Mirror("nmos", 1.0, 0.5, (1, 2), dummies=2),
               Mirror("nmos", 1.0, 0.5, (1, 2), bus_width=0.6), Mirror("nmos", 1.0, 0.5, (12,)),
               Mirror("pmos", 1.0, 0.5, (1, 2))]
    assert len({spec.name for spec in mirrors}) == len(mirrors)
    assert mirrors[0].name == "mirror_n_w1_l0p5_x1_2_r1"


# PATTERN

@pytest.mark.parametrize("spec", sweep.mirrors(SKY130) + PATTERNS, ids=lambda spec: spec.name)
def test_every_output_centroid_is_the_reference_centroid(spec):
    places = {drain: [] for drain in spec.drains}
    for row in range(spec.rows):
        gates, nets = spec.row_pattern(row)
        assert len(nets) == len(gates) + 1
        assert gates[:spec.dummies] == gates[len(gates) - spec.dummies:] == [DUMMY] * spec.dummies
        assert set(gates) - {DUMMY} == {0}

        # sources between the units, so every unit's two fingers share one drain
        real = nets[spec.dummies:len(nets) - spec.dummies]
        assert real[::2] == ["s"] * (len(real) // 2 + 1)
        assert set(nets[:spec.dummies + 1] + nets[len(nets) - spec.dummies - 1:]) == {"s"}
        for index, net in enumerate(nets):
            if net != "s":
                places[net].append((index, row))

    for drain, ratio in zip(spec.drains, spec.ratios):
        assert len(places[drain]) == ratio * spec.rows
    centroids = {drain: (sum(x for x, _ in found) / len(found), sum(y for _, y in found) / len(found))
                 for drain, found in places.items()}
    assert len(set(centroids.values())) == 1, centroids


def test_one_row_puts_the_odd_device_in_the_middle():
    spec = Mirror("nmos", 1.0, 0.5, (1, 2, 4))
    assert spec.sequence(0) == [2, 1, 2, 0, 2, 1, 2]
    assert Mirror("nmos", 1.0, 0.5, (1, 1), rows=2).sequence(1) == [1, 0]


# NETLIST

def test_netlist_ports_and_devices():
    spec = Mirror("pmos", 2.0, 0.5, (1, 2, 4), rows=2, dummies=2)
    text = mirror_netlist(SKY130, spec)
    assert text.splitlines()[0] == f".subckt {spec.name} d0 d1 d2 g s b"
    junctions = "ad=0.28 as=0.28 pd=2.28 ps=2.28"
    assert f"Xd0 d0 g s b sky130_fd_pr__pfet_01v8 w=2 l=0.5 {junctions} m=4" in text
    assert f"Xd1 d1 g s b sky130_fd_pr__pfet_01v8 w=2 l=0.5 {junctions} m=8" in text
    assert f"Xd2 d2 g s b sky130_fd_pr__pfet_01v8 w=2 l=0.5 {junctions} m=16" in text
    assert "XDS s s s b sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.35 as=0 pd=2.85 ps=0 m=8" in text
    text = mirror_netlist(SG13G2, Mirror("nmos", 2.0, 0.5, (1, 2), dummies=0))
    assert "Xd1 d1 g s b sg13_lv_nmos w=2u l=0.5u ad=0.38p as=0.57p pd=2.38u ps=3.57u m=4" in text
    assert "XDS" not in text


def test_fingers_in_the_layout_match_the_netlist():
    spec = Mirror("nmos", 1.0, 0.5, (1, 2, 4, 13), rows=2, dummies=3)
    fingers = sum(len(spec.row_pattern(row)[0]) for row in range(spec.rows))
    devices = re.findall(r"m=(\d+)", mirror_netlist(SKY130, spec))
    assert sum(map(int, devices)) == fingers


# CLOSED RINGS ON THE BUILT CELLS

@pytest.mark.parametrize("kit, spec", BUILT_MIRRORS)
def test_every_built_mirror_has_its_closed_ring(tmp_path, kit, spec):
    layout, cell = mirror(kit, spec)
    region = device_region(kit, layout, cell)
    result = closed_ring(tmp_path, kit, layout, cell, region, RING[spec.device])
    assert result.ok, (region, result.reason)
