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
