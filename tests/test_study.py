import math

import numpy as np
import pytest

from tiles.logamp.studies import study
from tiles.logamp.theory import Law


@pytest.fixture(scope="module")
def law():
    return Law.centred(0.05, study.IL)


# PAIR CURVES
def test_square_law_has_unit_slope_at_zero():
    step = 1e-6
    slope = (study.square_law(step) - study.square_law(-step)) / (2 * step)
    assert slope == pytest.approx(1.0, abs=1e-9)


def test_square_law_limits_at_root_two_and_stays_there():
    root = math.sqrt(2)
    assert study.square_law(root) == 1.0
    assert study.square_law(-root) == -1.0

    beyond = np.linspace(root, 20, 200)
    assert np.all(study.square_law(beyond) == 1.0)
    assert np.all(study.square_law(-beyond) == -1.0)

    inside = np.linspace(-root, root, 401)[1:-1]
    assert np.all(np.abs(study.square_law(inside)) < 1.0)


@pytest.mark.parametrize("curve", [study.square_law, study.tanh_pair])
def test_output_is_odd(law, curve):
    vin = np.geomspace(1e-5, 3.0, 300)
    rising = study.output(law, vin, curve)
    falling = study.output(law, -vin, curve)
    assert np.allclose(falling, -rising, rtol=1e-12, atol=0)


def test_hard_limit_is_the_law_limiters(law):
    magnitude = np.geomspace(1e-5, 5.0, 1000)
    vin = np.concatenate([-magnitude[::-1], [0.0], magnitude])
    assert np.allclose(study.output(law, vin, study.hard_limit), law.limited_output(vin), rtol=1e-12, atol=1e-18)


# FIGURES
def test_zero_offsets_change_nothing(law):
    assert study.conformity(law, offsets=np.zeros(law.paths)) == study.conformity(law)


def test_square_law_ripple_leaves_room_in_the_row(law):
    assert 0.5 < study.conformity(law) < 1.0


def test_unscaled_breakpoints_are_the_law(law):
    assert np.allclose(sorted(study.breakpoints(law, [1] * law.paths)), law.breakpoints(), rtol=1e-12)


def test_constant_gm_moves_every_breakpoint_together(law):
    room = study.breakpoints(law, [1] * law.paths)
    scales = study.drift_scales(study.gm_ratio(125.0), constant_gm=True)
    shifts = [now / then for now, then in zip(study.breakpoints(law, scales), room)]
    assert np.allclose(shifts, shifts[0])
    assert shifts[0] > 1


# FAULTS
def test_halving_path_4_loads_raises_conformity(law):
    clean = study.conformity(law)
    assert study.conformity(law, scales=[1, 1, 1, 0.25]) > clean + 1.0


def test_reversing_path_3_raises_conformity_a_lot(law):
    assert study.conformity(law, scales=[1, 1, -1, 1]) > 10.0


# YIELD COUNT
@pytest.mark.parametrize("figures", [[1.0, 2.01, 2.0, 0.5], [0.5, 2.0, 2.01, 1.0]])
def test_yield_counts_the_row_and_finds_best_and_worst(law, monkeypatch, figures):
    results = iter(figures)
    monkeypatch.setattr(study, "SEEDS", range(1, 5))
    monkeypatch.setattr(study, "conformity", lambda law, offsets: next(results))
    assert study.mismatch_yield(law, 1e-3) == (0.75, 0.5, 2.01)
