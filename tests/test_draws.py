import random

import pytest

from tiles import draws
from tiles.kits import KITS, load
from tiles.primitives.diffpair import DiffPair, diffpair, diffpair_netlist
from tiles.primitives.guardring import inner_min
from tiles.primitives.routing import bus_width_min

LOADED = [load(name) for name in KITS]


@pytest.mark.parametrize("kit", LOADED, ids=KITS)
def test_draws_are_legal_and_on_the_grid(kit):
    rng = random.Random(7)
    for _ in range(200):
        pair = draws.draw_pair(rng, kit)
        pair.check(kit)
        for value in (pair.width, pair.length, pair.bus_width):
            assert kit.nm(value) % kit.nm(kit.grid) == 0
        flavour, width, height, ring = draws.draw_ring(rng, kit)
        assert min(width, height) >= inner_min(kit) and ring >= kit.tap_ring_width
        assert min(width, height) >= inner_min(kit, ring)
        spec = draws.draw_mirror(rng, kit)
        assert len(spec.ratios) >= 2 and min(spec.ratios) >= 1
        for value in (spec.width, spec.length, spec.bus_width):
            assert kit.nm(value) % kit.nm(kit.grid) == 0
        array = draws.draw_resarray(rng, kit)
        assert array.resistors and array.length >= kit.resistor_length_min
        assert array.width in kit.resistor_widths or not kit.resistor_widths
        for value in (array.width, array.length, array.track_width or kit.grid):
            assert kit.nm(value) % kit.nm(kit.grid) == 0


@pytest.mark.parametrize("name, values", [
    ("sky130", [0.32, 0.325, 0.33]),
    ("sg13g2", [0.29, 0.295, 0.3]),
])
def test_draws_reach_both_ends(name, values):
    kit = load(name)
    rng = random.Random(7)
    drawn = [draws.on_grid(rng, kit, bus_width_min(kit), bus_width_min(kit) + 0.01) for _ in range(100)]
    assert sorted(set(drawn)) == values


@pytest.mark.parametrize("kit", LOADED, ids=KITS)
def test_same_seed_same_cells(kit):
    first, _ = draws.draws(kit, 3, seed=5)
    second, _ = draws.draws(kit, 3, seed=5)
    assert [name for name, _, _ in first] == [name for name, _, _ in second]
    assert len(first) == 12


def test_a_draw_past_the_tap_distance_is_drawn_again():
    kit = load("sky130")
    sizes = iter([DiffPair("nmos", 11.365, 0.5, 64, rows=2), DiffPair("nmos", 1.0, 0.5, 4, rows=2)])
    cells, rings = {}, {}
    draws.add_devices(cells, rings, 1, random.Random(1), kit, lambda rng, kit: next(sizes), diffpair,
                      diffpair_netlist)
    assert list(cells) == list(rings) == ["diffpair_n_w1_l0p5_f4_r2"]


def test_unknown_kit_writes_nothing(tmp_path):
    assert draws.main(["--kit", "nokit", "--out", str(tmp_path / "out")]) == 2
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("kit", LOADED, ids=KITS)
def test_draws_take_every_neutraliser_count(kit):
    rng = random.Random(7)
    counts = {draws.draw_pair(rng, kit).neutralisers for _ in range(100)}
    assert counts == set(range(draws.NEUTRALISERS_MAX + 1))
