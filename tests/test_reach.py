import pytest

from tiles import reach
from tiles.kits import load
from tiles.primitives.diffpair import DiffPair
from tiles.primitives.draw import ParameterError

SKY130 = load("sky130")


@pytest.mark.parametrize("limit, low, high, found", [
    (5, 1, 100, 5),
    (1, 1, 100, 1),
    (2, 1, 100, 2),
    (99, 1, 100, 99),
    (100, 1, 100, 100),
    (500, 1, 100, 100),
    (0, 1, 100, None),
    (37, 30, 40, 37),
])
def test_largest_finds_the_last_count_that_holds(limit, low, high, found):
    asked = []

    def holds(count):
        asked.append(count)
        return count <= limit

    assert reach.largest(holds, low, high) == found
    assert all(low <= count <= high for count in asked)


def test_search_meets_the_edge_the_tests_hold():
    # the same edges as the pair's tests, found again
    assert reach.widest(SKY130, lambda width: DiffPair("nmos", width, 0.5, 64, rows=2)) == 11.36
    assert 4 * reach.most(SKY130, lambda groups: DiffPair("pmos", 12.0, 0.5, 4 * groups, rows=2), 1) == 32


def test_count_too_small_to_meet_the_limit_fails():
    with pytest.raises(reach.SearchError, match="too small"):
        reach.widest(SKY130, lambda width: reach.pair(width, 1))


def test_other_refusal_is_not_taken_for_the_limit():
    with pytest.raises(ParameterError, match="multiple of 4"):
        reach.takes(SKY130, DiffPair("nmos", 1.0, 0.5, 6, rows=2))


def test_unknown_kit_fails(capsys):
    assert reach.main(["--kit", "nokit"]) == 2
    assert "nokit" in capsys.readouterr().err
