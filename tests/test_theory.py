import math

import numpy as np
import pytest

from tiles.logamp.theory import Law, step_ratio

IL = 100e-6


def paper_law():
    return Law(a=step_ratio(320, 4), il=IL, gm=1e-3)


# THE REFERENCE'S FIGURES (Section IV, printed to its rounding)
def test_step_ratio_of_the_fifty_db_design():
    assert round(step_ratio(), 2) == 4.23
    assert round(step_ratio(320, 4), 2) == 4.23


def test_path_gains_of_the_fifty_db_design():
    law = paper_law()
    scaled = [gain / law.gm for gain in law.path_gains()]
    assert [f"{gain:.3g}" for gain in scaled] == ["1", "3.23", "13.7", "57.8"]


def test_lowest_gain_tail_of_the_fifty_db_design():
    assert paper_law().tails()[0] / IL == pytest.approx(1.3096, abs=1e-4)
    assert paper_law().tails()[1:] == [IL] * 3


# A SECOND SET: N = 3, A = 5 (D = 125), values in closed form
def test_three_paths_at_a_of_five():
    law = Law(a=5.0, il=IL, gm=2e-3, paths=3)
    gm = 2e-3
    assert step_ratio(125, 3) == pytest.approx(5.0)
    assert law.path_gains() == pytest.approx([gm, 4 * gm, 20 * gm])
    assert law.state_gains() == pytest.approx([gm, 5 * gm, 25 * gm])
    assert law.tails() == pytest.approx([1.25 * IL, IL, IL])

    v_min = IL / (100 * gm)                                  # I_L / ((A-1) g_m A^(N-1))
    assert law.v_min() == pytest.approx(v_min)
    assert law.breakpoints() == pytest.approx([v_min, 5 * v_min, 25 * v_min, 125 * v_min])
    assert law.intercept() == pytest.approx(5 ** -2.25 * IL / (4 * gm))
    assert law.slope() == pytest.approx(IL / 13.9794, rel=1e-5)


# THE LAW'S OWN CONSISTENCY, AT BOTH SETS
LAWS = [paper_law(), Law(a=5.0, il=IL, gm=2e-3, paths=3), Law(a=2.5, il=30e-6, gm=4e-4, paths=6)]


@pytest.mark.parametrize("law", LAWS, ids=["n4", "n3", "n6"])
def test_state_gains_are_sums_of_path_gains(law):
    assert np.cumsum(law.path_gains()) == pytest.approx(law.state_gains())


@pytest.mark.parametrize("law", LAWS, ids=["n4", "n3", "n6"])
def test_breakpoints_are_a_apart(law):
    points = np.array(law.breakpoints())
    assert len(points) == law.paths + 1
    assert points[1:] / points[:-1] == pytest.approx([law.a] * law.paths)


@pytest.mark.parametrize("law", LAWS, ids=["n4", "n3", "n6"])
def test_law_steps_by_il_at_the_breakpoints(law):
    # equation (14): I_L (N - k + A/(A-1)), and C = I_L/(A-1) at V_min
    output = law.output(law.breakpoints())
    assert output[0] == pytest.approx(law.il / (law.a - 1))
    assert np.diff(output) == pytest.approx([law.il] * law.paths)


@pytest.mark.parametrize("law", LAWS, ids=["n4", "n3", "n6"])
def test_law_meets_the_limiters_at_the_breakpoints_only(law):
    points = np.array(law.breakpoints())
    assert law.limited_output(points) == pytest.approx(law.output(points), rel=1e-12)

    between = np.sqrt(points[1:] * points[:-1])
    assert np.all(law.limited_output(between) < law.output(between) * (1 - 1e-3))


@pytest.mark.parametrize("law", LAWS, ids=["n4", "n3", "n6"])
def test_intercept_and_slope(law):
    assert law.output(law.intercept()) == pytest.approx(0, abs=1e-12)
    decade = law.output(10 * law.v_min()) - law.output(law.v_min())
    assert decade == pytest.approx(20 * law.slope())


def test_limited_output_is_odd_and_saturates():
    law = paper_law()
    assert law.limited_output(-0.01) == pytest.approx(-law.limited_output(0.01))
    assert law.limited_output(100.0) == pytest.approx(sum(law.tails()))


# PLACING THE DESIGN RANGE
def test_range_centred_on_fifty_millivolts():
    law = Law.centred(50e-3, IL)
    millivolts = [point * 1e3 for point in law.breakpoints()]
    assert millivolts == pytest.approx([2.795, 11.82, 50.0, 211.5, 894.4], rel=1e-3)
    low, high = law.margins_db(5e-3, 0.5)
    assert low == pytest.approx(high)
    assert low == pytest.approx(20 * math.log10(5e-3 / 2.795e-3), rel=1e-3)


def test_range_centred_higher_needs_less_gain():
    assert Law.centred(70e-3, IL).path_gains()[-1] < Law.centred(50e-3, IL).path_gains()[-1]
    low, high = Law.centred(70e-3, IL).margins_db(5e-3, 0.5)
    assert high > 5.05 > low


@pytest.mark.parametrize("a, il, gm, paths", [(1.0, IL, 1e-3, 4), (4.0, 0, 1e-3, 4),
                                               (4.0, IL, -1e-3, 4), (4.0, IL, 1e-3, 1)])
def test_refuses_a_law_without_breakpoints(a, il, gm, paths):
    with pytest.raises(ValueError):
        Law(a=a, il=il, gm=gm, paths=paths)


def test_design_table(capsys):
    from tiles.logamp.theory import main
    main(["--centre", "0.05"])
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "A = 4.2295"
    assert "breakpoints = 2.795 11.82 50 211.5 894.4 mV" in lines
