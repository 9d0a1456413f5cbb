import math
import subprocess
import sys

import numpy as np
import pytest
import stairs

from tiles import measure
from tiles.logamp.theory import Law

SLOPE = 10e-3                  # volts per dB
LOW, HIGH = 5e-3, 0.5
LIMIT = 2.0
POINTS = 41


def sweep():
    return np.geomspace(LOW, HIGH, POINTS)


def ripple(level, worst, size):
    """Deviations in dB with their largest, size, at index worst, and none along 1 or the level,
    so the best-fit line of line + ripple is the line itself."""
    others = [index for index in range(len(level)) if index != worst]
    basis = np.array([np.ones(len(others)), level[others]]).T
    target = -size * np.array([1.0, level[worst]])
    weights = np.linalg.solve(basis.T @ basis, target)
    # the rest take the least-squares shape a + b*level that cancels the peak's sum and moment
    deviation = np.zeros(len(level))
    deviation[others] = basis @ weights
    deviation[worst] = size
    assert np.abs(deviation[others]).max() < 0.2 * abs(size)
    assert abs(deviation.sum()) < 1e-9 and abs(deviation @ level) < 1e-7
    return deviation


def write(path, vin, vout, header="v-sweep vin vout"):
    rows = [f"{index:.8e} {x:.10e} {y:.10e}" for index, (x, y) in enumerate(zip(vin, vout))]
    path.write_text(" " + header + "\n" + "\n".join(rows) + "\n")
    return path


def run(path, *extra):
    return measure.main(["core", str(path), "--designed-slope", str(SLOPE), "--vin-min", str(LOW),
                         "--vin-max", str(HIGH), "--conformity-max-db", str(LIMIT), *extra])


def printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()}


def line_with(deviation, vin=None):
    vin = sweep() if vin is None else vin
    level = 20 * np.log10(vin)
    return vin, SLOPE * (level + 40 + deviation)


# THE LIMIT
@pytest.mark.parametrize("size, ok", [(1.99, 1), (2.01, 0), (-1.99, 1), (-2.01, 0)])
def test_conformity_just_inside_and_just_past_the_limit(tmp_path, capsys, size, ok):
    level = 20 * np.log10(sweep())
    path = write(tmp_path / "core.dat", *line_with(ripple(level, 17, size)))
    assert run(path) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["conformity_db"] == pytest.approx(abs(size), abs=1e-5)
    assert figures["conformity_ok"] == ok
    assert figures["slope_ratio"] == pytest.approx(1.0, abs=1e-6)


# BOTH ORDERS: WORST AT THE LOWEST AND AT THE HIGHEST INPUT, ROWS RISING AND FALLING
@pytest.mark.parametrize("worst", [0, POINTS - 1])
@pytest.mark.parametrize("rows", ["rising", "falling"])
def test_worst_deviation_at_either_end(tmp_path, capsys, worst, rows):
    level = 20 * np.log10(sweep())
    vin, vout = line_with(ripple(level, worst, 1.7))
    if rows == "falling":
        vin, vout = vin[::-1], vout[::-1]
    assert run(write(tmp_path / "core.dat", vin, vout)) == 0
    assert printed(capsys.readouterr().out)["conformity_db"] == pytest.approx(1.7, abs=1e-5)


def test_larger_of_two_deviations_in_both_orders():
    level = 20 * np.log10(sweep())
    small, large = ripple(level, 5, 0.6), ripple(level, 30, -1.4)
    for first, second in ((small, large), (large, small)):
        vin, vout = line_with(first + second)
        assert measure.conformity_db(vin, vout) == pytest.approx(np.abs(first + second).max(), abs=1e-9)
    assert np.abs(small + large).max() > 1.3


# SLOPE
@pytest.mark.parametrize("gain, ratio", [(2.0, 2.0), (0.5, 0.5)])
def test_slope_ratio_is_fit_over_designed(gain, ratio):
    vin, vout = line_with(np.zeros(POINTS))
    figures = measure.core(vin, gain * vout, LOW, HIGH, SLOPE, LIMIT)
    assert figures["slope_ratio"] == pytest.approx(ratio)
    assert figures["slope_mv_db"] == pytest.approx(SLOPE * gain * 1e3)


def test_output_falling_with_input_fails(tmp_path, capsys):
    vin, vout = line_with(np.zeros(POINTS))
    assert run(write(tmp_path / "core.dat", vin, -vout)) == 1
    assert "does not rise" in capsys.readouterr().err


def test_other_polarity_is_measured_apart():
    level = 20 * np.log10(sweep())
    vin, rising = line_with(ripple(level, 10, 0.5))
    _, falling = line_with(ripple(level, 20, 1.2))
    figures = measure.core(np.r_[vin, -vin], np.r_[rising, -falling], LOW, HIGH, SLOPE, LIMIT)
    assert figures["conformity_db"] == pytest.approx(0.5, abs=1e-6)
    assert figures["conformity_neg_db"] == pytest.approx(1.2, abs=1e-6)


def test_points_outside_the_range_are_left_out():
    vin = LOW * 10 ** (np.arange(-10, 51) / 20)
    vout = SLOPE * (20 * np.log10(vin) + 40)
    vout[0] += 1.0
    vout[-1] -= 1.0
    assert measure.conformity_db(*measure.within(vin, vout, LOW, HIGH)) == pytest.approx(0, abs=1e-9)


# HAND CALCULATION: THE RIPPLE OF HARD LIMITERS
def test_ideal_sweep_against_hand_ripple():
    # Between two breakpoints the limiters' output is the chord of the law over x = V/V_k in
    # [1, A], so it sits under the law by r(x) = log_A(x) - (x-1)/(A-1): zero at the breakpoints,
    # largest at x = (A-1)/ln A. Over whole periods the best-fit line lies under the law by the
    # mean of r over log x, 1/2 - 1/ln A + 1/(A-1), so the breakpoints stand above it by that much.
    law = Law.centred(50e-3, 100e-6)
    a = law.a
    per_step = 20 * math.log10(a)
    mean = 0.5 - 1 / math.log(a) + 1 / (a - 1)
    peak = math.log((a - 1) / math.log(a), a) - ((a - 1) / math.log(a) - 1) / (a - 1)
    hand = max(mean, peak - mean) * per_step
    assert hand == pytest.approx(1.456, abs=1e-3)

    low, high = law.design_range()
    vin = np.geomspace(low, high, 4 * 20 + 1)
    deviation = measure.deviations_db(vin, law.limited_output(vin))
    assert np.abs(deviation).max() == pytest.approx(hand, rel=0.05)
    print(f"conformity {np.abs(deviation).max():.3f} dB against {hand:.3f} dB in closed form")

    # the largest deviation is above the line, at a breakpoint
    worst = np.argmax(np.abs(deviation))
    assert deviation[worst] > 0
    assert min(abs(vin[worst] / point - 1) for point in law.breakpoints()) < 1e-9


# DATA FILES THAT MUST FAIL
GARBLED = {
    "empty": "",
    "blank lines": "\n\n  \n",
    "header only": " v-sweep vin vout\n",
    "no vout column": " v-sweep vin vdiff\n0 5e-3 0.1\n1 6e-3 0.2\n2 7e-3 0.3\n",
    "text in a row": " v-sweep vin vout\n0 5e-3 0.1\n1 6e-3 oops\n2 7e-3 0.3\n",
    "short row": " v-sweep vin vout\n0 5e-3 0.1\n1 6e-3\n2 7e-3 0.3\n",
    "not a number": " v-sweep vin vout\n0 5e-3 0.1\n1 6e-3 nan\n2 7e-3 0.3\n",
    "no header": "0 5e-3 0.1\n1 6e-3 0.2\n2 7e-3 0.3\n",
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_data_file_fails(tmp_path, capsys, name):
    path = tmp_path / "core.dat"
    path.write_text(GARBLED[name])
    assert run(path) == 1
    out = capsys.readouterr()
    assert out.out == ""
    assert out.err.startswith("measure: ")


def test_missing_data_file_fails(tmp_path, capsys):
    assert run(tmp_path / "core.dat") == 1
    assert "no data file" in capsys.readouterr().err


def test_sweep_short_of_the_range_fails(tmp_path, capsys):
    vin = np.geomspace(LOW, 0.3, POINTS)
    assert run(write(tmp_path / "core.dat", *line_with(np.zeros(POINTS), vin))) == 1
    assert "not 0.005 to 0.5" in capsys.readouterr().err


def test_parameters_from_signoff(tmp_path, capsys, monkeypatch):
    path = write(tmp_path / "core.dat", *line_with(np.zeros(POINTS)))
    for name, value in (("VIN_MIN", LOW), ("VIN_MAX", HIGH), ("CONFORMITY_MAX_DB", LIMIT)):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["core", "--designed-slope", str(SLOPE)]) == 0
    assert printed(capsys.readouterr().out)["conformity_ok"] == 1

    monkeypatch.delenv("SIGNOFF_CONFORMITY_MAX_DB")
    assert measure.main(["core", "--designed-slope", str(SLOPE)]) == 1
    assert "SIGNOFF_CONFORMITY_MAX_DB" in capsys.readouterr().err


def test_command_exit_status(tmp_path):
    command = [sys.executable, "-m", "tiles.measure", "core", str(tmp_path / "core.dat"),
               "--designed-slope", "0.01", "--vin-min", "5e-3", "--vin-max", "0.5",
               "--conformity-max-db", "2"]
    assert subprocess.run(command, capture_output=True).returncode == 1
    write(tmp_path / "core.dat", *line_with(np.zeros(POINTS)))
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode == 0
    assert "conformity_ok = 1" in done.stdout.splitlines()


# STAIRCASE
SETTLED = 1e-4                 # volts


def staircase(moves=None):
    """Columns of a staircase over the sweep in both polarities, on the line of SLOPE."""
    vin, vout, idd = stairs.transfer(*line_with(np.zeros(POINTS)))
    return [np.array(column) for column in zip(*stairs.rows(vin, vout, idd, moves))], vin, vout


def test_staircase_reads_each_level_at_its_end():
    (time, level, vin, vout, _), given_in, given_out = staircase()
    ends = measure.staircase(time, level, vout, SETTLED)
    assert np.array_equal(level[ends], np.arange(-POINTS, POINTS + 1))
    assert np.array_equal(vin[ends], given_in) and np.array_equal(vout[ends], given_out)
    assert np.all(time[ends] > 20e-6)


@pytest.mark.parametrize("move, fails", [(1.01, True), (0.99, False), (-1.01, True), (-0.99, False)])
@pytest.mark.parametrize("index", [0, POINTS, 2 * POINTS])
def test_a_level_just_past_the_settling_bound_fails(move, fails, index):
    moves = np.zeros(2 * POINTS + 1)
    moves[index] = move * SETTLED
    time, level, _, vout, _ = staircase(moves)[0]
    if fails:
        with pytest.raises(measure.MeasureError, match=f"level {index - POINTS} has not settled"):
            measure.staircase(time, level, vout, SETTLED)
    else:
        measure.staircase(time, level, vout, SETTLED)


def test_a_missing_level_fails():
    time, level, _, vout, _ = staircase()[0]
    keep = level != 7
    with pytest.raises(measure.MeasureError, match="never holds level 7"):
        measure.staircase(time[keep], level[keep], vout[keep], SETTLED)


def test_a_level_without_a_time_point_at_its_middle_fails():
    time, level, _, vout, _ = staircase()[0]
    middle = stairs.START + (POINTS - 3) * stairs.LEVEL + stairs.LEVEL / 2
    keep = np.abs(time - middle) > 1e-12
    assert np.sum(~keep) == 1
    with pytest.raises(measure.MeasureError, match="no time point of level -3 at its middle"):
        measure.staircase(time[keep], level[keep], vout[keep], SETTLED)


def test_a_longer_level_fails():
    time, level, _, vout, _ = staircase()[0]
    later = time > stairs.START + POINTS * stairs.LEVEL
    time[later] += 0.01 * stairs.LEVEL
    with pytest.raises(measure.MeasureError, match="not equally"):
        measure.staircase(time, level, vout, SETTLED)


def test_a_falling_staircase_fails():
    time, level, _, vout, _ = staircase()[0]
    with pytest.raises(measure.MeasureError, match="rising order"):
        measure.staircase(time, -level, vout, SETTLED)


@pytest.mark.parametrize("scale", [1.001, 0.5 / POINTS])
def test_a_top_level_that_is_not_a_whole_number_of_at_least_one_fails(scale):
    time, level, _, vout, _ = staircase()[0]
    with pytest.raises(measure.MeasureError, match="highest level"):
        measure.staircase(time, level * scale, vout, SETTLED)


@pytest.mark.parametrize("columns", [([], [], []), ([0.0, 1.0], [0.0, 1.0], [0.0])])
def test_unusable_staircase_fails(columns):
    with pytest.raises(measure.MeasureError, match="one time, level and output a row"):
        measure.staircase(*columns, SETTLED)


# BANDWIDTH
POLE = 150e6
FREQUENCY = np.r_[1e3 * 10 ** (np.arange(64) / 10), 2e9]    # ac dec 10 1k 2G


def one_pole(pole=POLE):
    return 1 / (1 + 1j * FREQUENCY / pole)


def pole_reaching(gain_db):
    """Pole at which a one-pole response stands at gain_db at the sweep's last point."""
    return FREQUENCY[-1] / math.sqrt(10 ** (-gain_db / 10) - 1)


def test_bandwidth_of_one_pole():
    assert measure.bandwidth(FREQUENCY, one_pole()) == pytest.approx(POLE, rel=0.02)


def test_response_that_never_falls_3_db_fails():
    with pytest.raises(measure.MeasureError, match="never falls 3 dB"):
        measure.bandwidth(FREQUENCY, one_pole(1e12))


def test_bandwidth_just_inside_the_sweep():
    pole = pole_reaching(-3.02)
    assert 20 * np.log10(abs(one_pole(pole)[-1])) == pytest.approx(-3.02)
    bandwidth = measure.bandwidth(FREQUENCY, one_pole(pole))
    assert FREQUENCY[-2] < bandwidth < FREQUENCY[-1]
    assert bandwidth == pytest.approx(pole, rel=0.02)


def test_bandwidth_just_past_the_sweep_fails():
    with pytest.raises(measure.MeasureError, match="never falls"):
        measure.bandwidth(FREQUENCY, one_pole(pole_reaching(-2.99)))


def zero_first(response):
    response = response.copy()
    response[0] = 0
    return response


@pytest.mark.parametrize("frequency, response", [
    (FREQUENCY, zero_first(one_pole())),
    (FREQUENCY[:1], one_pole()[:1]),
    (FREQUENCY[::-1], one_pole()),
    (np.r_[FREQUENCY[:10], FREQUENCY[9:]], np.r_[one_pole()[:10], one_pole()[9:]]),
], ids=["zero first point", "one point", "falling frequency", "repeated frequency"])
def test_unusable_response_fails(frequency, response):
    with pytest.raises(measure.MeasureError):
        measure.bandwidth(frequency, response)


# PHASE
@pytest.mark.parametrize("at", [100e6, POLE])
def test_phase_of_one_pole(at):
    assert measure.phase_at(FREQUENCY, one_pole(), at) == pytest.approx(-math.degrees(math.atan(at / POLE)),
                                                                       abs=0.2)


def test_phase_is_taken_against_the_first_point():
    inverted = -one_pole()
    assert np.degrees(np.angle(inverted[0])) == pytest.approx(180, abs=1e-3)
    assert measure.phase_at(FREQUENCY, inverted, 100e6) == pytest.approx(
        measure.phase_at(FREQUENCY, one_pole(), 100e6), abs=1e-9)


def test_phase_past_180_degrees_is_unwrapped():
    # three equal poles pass -180 degrees near 260 MHz
    three = one_pole() ** 3
    for at in (1e9, FREQUENCY[-1]):
        assert measure.phase_at(FREQUENCY, three, at) == pytest.approx(-3 * math.degrees(math.atan(at / POLE)),
                                                                      abs=0.2)
    assert measure.phase_at(FREQUENCY, three, 1e9) < -180


@pytest.mark.parametrize("at", [500.0, 3e9])
def test_phase_outside_the_sweep_fails(at):
    with pytest.raises(measure.MeasureError, match="outside the sweep"):
        measure.phase_at(FREQUENCY, one_pole(), at)


# SHARES OF THE SUMMING PAIRS
FOLLOWER = 0.85


def test_balanced_pairs_share_by_weight_and_signal():
    carried = measure.shares([-0.5, 2.0], [0, 0], [0, 0], [FOLLOWER] * 2, [17, 13])
    assert carried == pytest.approx([8.5 / 34.5, 26 / 34.5])


@pytest.mark.parametrize("weights", [(17, 13), (13, 17)])
def test_weights_set_the_shares_of_equal_signals(weights):
    carried = measure.shares([1.0, 1.0], [0, 0], [0, 0], [FOLLOWER] * 2, weights)
    assert carried == pytest.approx(np.array(weights) / 30)


def test_imbalance_of_exactly_one_carries_nothing():
    # the tail over its follower gain is half the differential input, so the imbalance is 1
    carried = measure.shares([1.0, 1.0], [0, 0], [0.25, 0], [0.5, 0.5], [13, 13])
    assert list(carried) == [0, 1]


def test_imbalance_just_under_one_carries_a_little():
    imbalance = 0.99
    tail = FOLLOWER * imbalance / 2
    carried = measure.shares([1.0, 1.0], [0, 0], [tail, 0], [FOLLOWER] * 2, [13, 13])
    small = 1 - imbalance ** 2
    assert carried == pytest.approx([small / (1 + small), 1 / (1 + small)])
    assert 0 < carried[0] < 0.02


def test_switched_pair_carries_nothing():
    # the whole signal on one gate: the common mode is half of it and the tail follows that gate
    differential = 0.8
    carried = measure.shares([differential, 1.0], [differential / 2, 0], [FOLLOWER * differential, 0],
                             [FOLLOWER] * 2, [17, 13])
    assert carried == pytest.approx([0, 1], abs=1e-12)


@pytest.mark.parametrize("differential, common, tail, follower, weights", [
    ([1.0, 1.0], [0], [0, 0], [FOLLOWER] * 2, [17, 13]),
    ([1.0, 1.0], [0, 0], [0, 0], [FOLLOWER], [17, 13]),
    ([1.0, 1.0], [0, 0], [0, 0], [FOLLOWER] * 2, [17]),
    ([1.0, 1.0], [0, 0], [0, 0], [FOLLOWER, 0], [17, 13]),
    ([1.0, 1.0], [0, 0], [0, 0], [FOLLOWER, -FOLLOWER], [17, 13]),
    ([1.0, 1.0], [0, 0], [0, 0], [FOLLOWER] * 2, [17, 0]),
    ([1.0, 1.0], [0, 0], [0, 0], [FOLLOWER] * 2, [-17, 13]),
    ([0.0, 0.0], [0, 0], [0, 0], [FOLLOWER] * 2, [17, 13]),
    ([1.0, 1.0], [0, 0], [0.25, 0.25], [0.5, 0.5], [17, 13]),
], ids=["short common", "short follower", "short weights", "zero follower", "negative follower",
        "zero weight", "negative weight", "no signal", "every pair switched"])
def test_unusable_shares_fail(differential, common, tail, follower, weights):
    with pytest.raises(measure.MeasureError):
        measure.shares(differential, common, tail, follower, weights)


# PHASE SPREAD
def test_spread_in_either_order():
    assert measure.spread([-10.0, -30.0], [0.5, 0.5]) == pytest.approx(20)
    assert measure.spread([-30.0, -10.0], [0.5, 0.5]) == pytest.approx(20)


@pytest.mark.parametrize("share, expected", [(0.0999, 10.0), (0.1001, 70.0)])
def test_path_counts_from_ten_percent(share, expected):
    assert measure.CARRYING == 0.10
    assert measure.spread([-80.0, -10.0, -20.0], [share, 0.45, 1 - 0.45 - share]) == pytest.approx(expected)


@pytest.mark.parametrize("phases, carried", [([-10.0, -20.0], [0.05, 0.05]), ([], []), ([-10.0, -20.0], [1.0])],
                         ids=["none carrying", "empty", "unequal"])
def test_unusable_spread_fails(phases, carried):
    with pytest.raises(measure.MeasureError):
        measure.spread(phases, carried)


# NEWTON ITERATIONS
def rusage(*counts):
    return "".join(f"Note: run\nTransient iterations = {count}\n" for count in counts)


@pytest.mark.parametrize("extra, fails", [(0, False), (1, True)])
def test_staircase_iterations_at_and_just_past_the_limit(extra, fails):
    output = rusage(0, 875, 875 + 875 + 50 * 83 + extra)
    if fails:
        with pytest.raises(measure.MeasureError, match="over 50"):
            measure.staircase_iterations(output, 83, 50)
    else:
        assert measure.staircase_iterations(output, 83, 50) == pytest.approx(50.0)


def test_staircase_iterations_count_only_the_staircase():
    assert measure.staircase_iterations(rusage(10, 110, 410), 10, 50) == pytest.approx(20.0)


def test_other_rusage_counts_are_not_taken_for_transient_iterations():
    output = rusage(0, 100) + "Transient iterations for the last time point = 7\n" + rusage(300)
    assert measure.staircase_iterations(output, 10, 50) == pytest.approx(10.0)


@pytest.mark.parametrize("output", [
    "Transient iterations = 12x4\n" + rusage(0, 100, 300),
    rusage(0, 100) + "Transient iterations =\n",
    rusage(0, 100) + "Transient iterations = -300\n",
    rusage(0, 100),
    rusage(0, 100, 300, 500),
    rusage(100, 50, 300),
    rusage(0, 100, 200),
    "",
])
def test_garbled_or_missing_rusage_fails(output):
    with pytest.raises(measure.MeasureError):
        measure.staircase_iterations(output, 83, 50)
