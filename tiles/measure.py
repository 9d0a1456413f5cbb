import argparse
import math
import os
import pathlib
import sys

import numpy as np

# Rows that must hold at least this much of the sweep's ends, as a share of the input
EDGE = 1e-3
FIT_POINTS_MIN = 3


class MeasureError(Exception):
    pass


# DATA FILE
def read_table(path, columns):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no data file")

    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: empty data file")

    header, body = rows[0], rows[1:]
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} in the header {' '.join(header)}")
    if not body:
        raise MeasureError(f"{path}: a header and no data")

    values = []
    for number, row in enumerate(body, start=2):
        try:
            if len(row) != len(header):
                raise ValueError
            parsed = [float(field) for field in row]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable row '{' '.join(row)}'") from None
        if not all(math.isfinite(value) for value in parsed):
            raise MeasureError(f"{path}:{number}: a value that is not a number")
        values.append(parsed)

    table = np.array(values)
    return [table[:, header.index(name)] for name in columns]


# FIT AND CONFORMITY
def within(vin, vout, low, high):
    """Points of the sweep from low to high, which must reach both ends."""
    keep = (vin >= low * (1 - EDGE)) & (vin <= high * (1 + EDGE))
    vin, vout = vin[keep], vout[keep]
    if len(vin) < FIT_POINTS_MIN:
        raise MeasureError(f"{len(vin)} points from {low:g} to {high:g} V, a fit needs {FIT_POINTS_MIN}")
    if vin.min() > low * (1 + EDGE) or vin.max() < high * (1 - EDGE):
        raise MeasureError(f"the sweep spans {vin.min():g} to {vin.max():g} V, not {low:g} to {high:g} V")
    return vin, vout


def fit(vin, vout):
    """Least-squares line of the output against 20*log10 of the input: slope per dB and the value at 0 dBV."""
    level = 20 * np.log10(vin)
    slope, offset = np.polyfit(level, vout, 1)
    return slope, offset


def deviations_db(vin, vout):
    """Each point's distance from the best-fit line, in dB of input; positive above the line."""
    slope, offset = fit(vin, vout)
    if slope <= 0:
        raise MeasureError(f"the best-fit slope is {slope:g} per dB, so the output does not rise with the input")
    return (vout - (slope * 20 * np.log10(vin) + offset)) / slope


def conformity_db(vin, vout):
    return float(np.abs(deviations_db(vin, vout)).max())


def core(vin, vout, low, high, designed_slope, conformity_max):
    """Figures of the core bench. Points of negative input give the other polarity's conformity."""
    figures = {}
    rising, rising_out = within(vin, vout, low, high)
    slope, _ = fit(rising, rising_out)
    figures["slope_ratio"] = slope / designed_slope
    figures["slope_mv_db"] = slope * 1e3
    figures["conformity_db"] = conformity_db(rising, rising_out)
    figures["conformity_ok"] = int(figures["conformity_db"] <= conformity_max)

    falling = vin < 0
    if falling.any():
        figures["conformity_neg_db"] = conformity_db(*within(-vin[falling], -vout[falling], low, high))
    return figures


# STAIRCASE
# A time point lies on a level's middle when it is this close, as a share of the level's length
ON_TIME = 1e-6
# Level values are whole numbers to within this
WHOLE = 1e-9


def staircase(time, level, vout, settled):
    """Rows at the end of each level of a staircase transient, from -top to +top.

    level holds a whole number on each level's flat part and climbs by one from each level to
    the next, every level being equally long. A level ends at its last row, and the output there
    must lie within `settled` volts of its value at the level's middle, where a time point must
    fall."""
    time, level, vout = (np.asarray(column, dtype=float) for column in (time, level, vout))
    if not len(time) == len(level) == len(vout) or not len(time):
        raise MeasureError("a staircase needs one time, level and output a row")
    top = round(float(np.abs(level).max()))
    if top < 1 or abs(np.abs(level).max() - top) > WHOLE:
        raise MeasureError(f"the staircase's highest level is {np.abs(level).max():g}, not a whole number of "
                           f"at least 1")

    ends = []
    for step in range(-top, top + 1):
        rows = np.flatnonzero(np.abs(level - step) <= WHOLE)
        if not len(rows):
            raise MeasureError(f"the staircase never holds level {step}")
        ends.append(rows[-1])
    ends = np.array(ends)

    lengths = np.diff(time[ends])
    length = float(np.median(lengths))
    if length <= 0 or np.any(np.abs(lengths - length) > ON_TIME * length):
        raise MeasureError(f"the staircase's levels end {lengths.min():g} to {lengths.max():g} s apart, not "
                           f"equally and in rising order")

    for step, end in zip(range(-top, top + 1), ends):
        middle = np.flatnonzero(np.abs(time - (time[end] - length / 2)) <= ON_TIME * length)
        if not len(middle) or abs(level[middle[-1]] - step) > WHOLE:
            raise MeasureError(f"no time point of level {step} at its middle, {time[end] - length / 2:g} s")
        moved = vout[end] - vout[middle[-1]]
        if abs(moved) > settled:
            raise MeasureError(f"level {step} has not settled: its output moved {moved * 1e6:.1f} uV over its "
                               f"second half, over {settled * 1e6:.1f} uV")
    return ends


# NEWTON ITERATIONS
# ngspice counts transient iterations from the start of the run, over every transient
ITERATIONS_LINE = "Transient iterations"


def transient_iterations(output):
    """Every transient iteration count that ngspice's rusage printed, in order."""
    counts = []
    for line in output.splitlines():
        key, _, value = line.partition("=")
        if key.strip() != ITERATIONS_LINE:
            continue
        if not value.strip().isdigit():
            raise MeasureError(f"unreadable rusage line: {line.strip()!r}")
        counts.append(int(value))
    return counts


def staircase_iterations(output, levels, limit):
    """Newton iterations a level of a staircase, from three counts: before the first analysis,
    after a transient up to the staircase's start, and after the whole transient. Up to the
    staircase's start the whole transient takes the first one's time points (compared point by
    point on both kits at tt), so the staircase costs the difference between the two
    transients. Fails above limit."""
    counts = transient_iterations(output)
    if len(counts) != 3:
        raise MeasureError(f"{len(counts)} transient iteration counts, where the staircase needs 3")
    before, lead, whole = counts
    stairs = (whole - lead) - (lead - before)
    if not before <= lead <= whole or stairs <= 0 or levels < 1:
        raise MeasureError(f"transient iteration counts {before}, {lead}, {whole} leave the staircase "
                           f"{stairs} iterations over {levels} levels")
    average = stairs / levels
    if average > limit:
        raise MeasureError(f"the staircase took {average:.2f} iterations a level, over {limit:g}")
    return average


# OFFSET
# A search for the zero crossing has converged when its last step is at most this, in V
CROSSING_STEP = 1e-7


def zero_crossing(vin, vout, gain):
    """The input at which the output crosses zero, from the last of a search's Newton steps:
    its input less its output over its small-signal gain. The gain must be positive, so that
    the output rises with the input, and the last step at most CROSSING_STEP."""
    vin, vout, gain = (np.atleast_1d(np.asarray(column, dtype=float)) for column in (vin, vout, gain))
    if not len(vin) or not len(vin) == len(vout) == len(gain):
        raise MeasureError("an offset search needs at least one step with an input, an output and a gain each")
    if gain[-1] <= 0:
        raise MeasureError(f"the gain at the search's last step is {gain[-1]:g}, so the output does not rise "
                           f"with the input")
    step = vout[-1] / gain[-1]
    if abs(step) > CROSSING_STEP:
        raise MeasureError(f"the offset search stopped after {len(vin)} steps with a step of {step:g} V, "
                           f"over {CROSSING_STEP:g} V")
    return float(vin[-1] - step)


def offset_mv(vin, vout, gain):
    """Input-referred offset in mV: minus the input at which the output crosses zero, so that
    it is positive when the output at zero input is positive, as if vinp were higher."""
    return -1e3 * zero_crossing(vin, vout, gain)


# SMALL-SIGNAL RESPONSE
# A path carries at a level when it holds at least this share of the summing pairs' current
CARRYING = 0.10


def bandwidth(frequency, response):
    """Lowest frequency at which the response falls 3 dB under its value at the sweep's first
    point, interpolated on log frequency."""
    frequency, magnitude = np.asarray(frequency, dtype=float), np.abs(np.asarray(response))
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("a response needs at least two points of rising frequency")
    if magnitude[0] <= 0:
        raise MeasureError("the response is zero at the sweep's first point")
    gain = 20 * np.log10(np.maximum(magnitude, 1e-300) / magnitude[0])
    below = np.flatnonzero(gain <= -3.0103)
    if not len(below):
        raise MeasureError(f"the response never falls 3 dB below its value at {frequency[0]:g} Hz up to "
                           f"{frequency[-1]:g} Hz")
    high = below[0]
    low = high - 1
    share = (-3.0103 - gain[low]) / (gain[high] - gain[low])
    return float(np.exp(np.log(frequency[low]) + share * (np.log(frequency[high]) - np.log(frequency[low]))))


def phase_at(frequency, response, at):
    """Phase in degrees at one frequency against the phase at the sweep's first point,
    unwrapped along the sweep and interpolated on log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep, {frequency[0]:g} to {frequency[-1]:g} Hz")
    response = np.asarray(response)
    if np.any(response == 0):
        raise MeasureError("a phase of a zero response")
    phase = np.degrees(np.unwrap(np.angle(response)))
    return float(np.interp(np.log(at), np.log(frequency), phase - phase[0]))


def shares(differential, common, tail, follower, weights):
    """Share of each summing pair in the pairs' small-signal current.

    differential, common: each pair's differential and common-mode input, tail: its tail
    voltage, all at a low frequency in one run. follower: each tail's gain from its balanced
    pair's common mode, g_m/(g_m + g_mb). The tail follows the common mode by that gain and the
    difference by half of it times the pair's imbalance (g_1 - g_2)/(g_1 + g_2), and the pair's
    differential transconductance falls as 1 minus the imbalance squared. weights: each pair's
    tail current.
    """
    differential, common = np.asarray(differential, dtype=float), np.asarray(common, dtype=float)
    tail, follower = np.asarray(tail, dtype=float), np.asarray(follower, dtype=float)
    weights = np.asarray(weights, dtype=float)
    if not len(differential) == len(common) == len(tail) == len(follower) == len(weights):
        raise MeasureError("shares need one differential and common-mode input, tail, follower gain and "
                           "weight a pair")
    if np.any(follower <= 0) or np.any(weights <= 0):
        raise MeasureError("a follower gain or a pair weight that is not positive")
    currents = np.zeros(len(differential))
    live = differential != 0
    imbalance = 2 * (tail[live] / follower[live] - common[live]) / differential[live]
    currents[live] = weights[live] * np.clip(1 - imbalance ** 2, 0, 1) * np.abs(differential[live])
    if currents.sum() <= 0:
        raise MeasureError("no summing pair carries any current")
    return currents / currents.sum()


def spread(phases, carried, least=CARRYING):
    """Largest phase difference between the paths that carry at least `least`."""
    phases, carried = np.asarray(phases, dtype=float), np.asarray(carried, dtype=float)
    if len(phases) != len(carried) or not len(phases):
        raise MeasureError("a spread needs one phase and one share a path")
    chosen = phases[carried >= least]
    if not len(chosen):
        raise MeasureError(f"no path carries {least:.0%} of the current")
    return float(chosen.max() - chosen.min())


# COMMAND LINE
def parameter(value, name):
    """A value from the command line, else signoff's corner parameter of that name."""
    if value is not None:
        return value
    variable = f"SIGNOFF_{name.upper()}"
    if variable not in os.environ:
        raise MeasureError(f"no --{name.replace('_', '-')} and no {variable}")
    try:
        return float(os.environ[variable])
    except ValueError:
        raise MeasureError(f"{variable} is '{os.environ[variable]}', not a number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tiles.measure")
    parser.add_argument("bench", choices=["core"])
    parser.add_argument("data", nargs="?", help="default: core.dat in $SIGNOFF_DIR")
    parser.add_argument("--designed-slope", type=float, required=True, help="volts per dB")
    parser.add_argument("--vin-min", type=float)
    parser.add_argument("--vin-max", type=float)
    parser.add_argument("--conformity-max-db", type=float)
    args = parser.parse_args(argv)

    try:
        data = args.data
        if data is None:
            if "SIGNOFF_DIR" not in os.environ:
                raise MeasureError("no data file named and no SIGNOFF_DIR")
            data = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "core.dat"
        if args.designed_slope <= 0:
            raise MeasureError(f"a designed slope of {args.designed_slope:g} V/dB")
        low = parameter(args.vin_min, "vin_min")
        high = parameter(args.vin_max, "vin_max")
        limit = parameter(args.conformity_max_db, "conformity_max_db")
        vin, vout = read_table(data, ("vin", "vout"))
        figures = core(vin, vout, low, high, args.designed_slope, limit)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


def report(figures):
    """Figures as signoff reads them from a post step."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
