import random

from tiles import draws
from tiles.kits import load
from tiles.primitives.diffpair import bus_width_min
from tiles.primitives.guardring import inner_min

KIT = load("sky130")


def test_draws_are_legal_and_on_the_grid():
    rng = random.Random(7)
    for _ in range(200):
        pair = draws.draw_pair(rng, KIT)
        pair.check(KIT)
        for value in (pair.width, pair.length, pair.bus_width):
            assert KIT.nm(value) % KIT.nm(KIT.grid) == 0
        flavour, width, height, ring = draws.draw_ring(rng, KIT)
        assert min(width, height) >= inner_min(KIT) and ring >= KIT.tap_ring_width


def test_draws_reach_both_ends():
    rng = random.Random(7)
    values = [draws.on_grid(rng, KIT, bus_width_min(KIT), bus_width_min(KIT) + 0.01) for _ in range(100)]
    assert sorted(set(values)) == [0.32, 0.325, 0.33]


def test_same_seed_same_cells():
    first, _ = draws.draws(KIT, 3, seed=5)
    second, _ = draws.draws(KIT, 3, seed=5)
    assert [name for name, _, _ in first] == [name for name, _, _ in second]
    assert len(first) == 6


def test_unknown_kit_writes_nothing(tmp_path):
    assert draws.main(["--kit", "nokit", "--out", str(tmp_path / "out")]) == 2
    assert not (tmp_path / "out").exists()
