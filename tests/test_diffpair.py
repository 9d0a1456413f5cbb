import klayout.db as kdb
import pytest

from tiles.kits import KITS, load
from tiles.primitives import sweep
from tiles.primitives.diffpair import DiffPair, diffpair, diffpair_netlist
from tiles.primitives.draw import ParameterError, new_canvas
from tiles.primitives.guardring import beyond_reach, ring_hole
from cells import assert_drawn_in_its_ring, assert_refused_for_tap_distance

# LATCH-UP TAP DISTANCE
# Largest two-row pair the check takes and the next size up, one grid step or one ABBA group
# a row apart, found by the search in tiles.reach. Many fingers leave the hole's height to
# meet the limit, and wide fingers its width.
EDGES = [
    ("sky130", DiffPair("nmos", 11.36, 0.5, 64, rows=2), DiffPair("nmos", 11.365, 0.5, 64, rows=2)),
    ("sky130", DiffPair("pmos", 12.0, 0.5, 32, rows=2), DiffPair("pmos", 12.0, 0.5, 36, rows=2)),
    ("sg13g2", DiffPair("pmos", 15.475, 0.5, 64, rows=2), DiffPair("pmos", 15.48, 0.5, 64, rows=2)),
    ("sg13g2", DiffPair("nmos", 16.0, 0.5, 40, rows=2), DiffPair("nmos", 16.0, 0.5, 44, rows=2)),
]
EDGE_IDS = [f"{name}-{inside.name}" for name, inside, _ in EDGES]


@pytest.mark.parametrize("name, inside, past", EDGES, ids=EDGE_IDS)
def test_pair_just_inside_the_tap_distance_is_drawn(tmp_path, name, inside, past):
    assert_drawn_in_its_ring(tmp_path, load(name), inside, diffpair, diffpair_netlist)


@pytest.mark.parametrize("name, inside, past", EDGES, ids=EDGE_IDS)
def test_pair_just_past_the_tap_distance_is_refused_by_its_check(name, inside, past):
    assert_refused_for_tap_distance(load(name), past, diffpair, diffpair_netlist)


@pytest.mark.parametrize("name, inside, past", EDGES, ids=EDGE_IDS)
def test_ring_refuses_the_same_pair_without_the_check(monkeypatch, name, inside, past):
    monkeypatch.setattr(DiffPair, "check_reach", lambda self, kit, where: None)
    with pytest.raises(ParameterError, match="devices lie over"):
        diffpair(load(name), past)


# the outline that the check lays must give the hole that the drawn rows give
@pytest.mark.parametrize("name, pair", [(name, pair) for name in KITS for pair in sweep.pairs(load(name))]
                         + [(name, pair) for name, inside, past in EDGES for pair in (inside, past)],
                         ids=lambda value: getattr(value, "name", value))
def test_check_and_drawing_find_one_hole(name, pair):
    kit = load(name)
    canvas = new_canvas(kit, pair.name)
    pair.draw_rows(canvas)
    assert pair.ring_hole(kit) == ring_hole(canvas)


# HOLE AGAINST THE TAP DISTANCE
# The hole is past the distance when its narrower side reaches twice it, taken in both orders.

@pytest.mark.parametrize("name", KITS)
@pytest.mark.parametrize("width, height, beyond", [
    (0, 0, True),
    (0, -1, False),
    (-1, 0, False),
    (-1, -1, False),
    (40, -1, False),
    (-1, 40, False),
    (40, 0, True),
    (0, 40, True),
])
def test_hole_is_past_the_distance_by_its_narrower_side(name, width, height, beyond):
    """Sides in grid steps from twice the kit's distance."""
    kit = load(name)
    twice, step = 2 * kit.nm(kit.latchup_tap_distance), kit.nm(kit.grid)
    hole = kdb.Box(0, 0, twice + width * step, twice + height * step)
    assert beyond_reach(kit, hole) == beyond


def test_empty_hole_fails():
    with pytest.raises(ValueError, match="empty ring hole"):
        beyond_reach(load("sky130"), kdb.Box())
