import argparse
import math
import os
import pathlib
import sys

from tiles import measure
from tiles.logamp.circuit import Sizing, SizingError

# Start-up after the supply ramp (second review S2): the core's resistor voltage at the end of
# the ramp run and its lowest value over the run's second half, against the DC operating point
RAMP_COLUMNS = ("ramp_end", "ramp_low", "ramp_op")
RAMP_TOLERANCE = 0.01
# share of the designed core current below which the operating point itself is the dead state
CORE_FLOOR = 0.5
# conformity printed when the core did not start, far over any limit
DEAD_CORE_DB = 99.0


class StartError(Exception):
    pass


def read_ramp(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no ramp file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2 or tuple(lines[0]) != RAMP_COLUMNS or len(lines[1]) != len(RAMP_COLUMNS):
        raise measure.MeasureError(f"{path}: expected a header '{' '.join(RAMP_COLUMNS)}' and one row of values")
    try:
        values = [float(field) for field in lines[1]]
    except ValueError:
        values = [math.nan]
    if not all(math.isfinite(value) for value in values):
        raise measure.MeasureError(f"{path}: unreadable row '{' '.join(lines[1])}'")
    return dict(zip(RAMP_COLUMNS, values))


def core_volts(sizing):
    """Designed voltage across the core's resistor."""
    return sizing.number("bias.core_current") * sizing.resistance("resistors.core")


def check_start(ramp, designed):
    """Raise StartError unless the ramp ends at the operating point and holds it, and the
    operating point carries at least CORE_FLOOR of the designed current."""
    operating = ramp["ramp_op"]
    if operating < CORE_FLOOR * designed:
        raise StartError(f"the operating point holds {operating:.4g} V on the core resistor, under "
                         f"{CORE_FLOOR:g} of the designed {designed:.4g} V")
    for name in ("ramp_end", "ramp_low"):
        if abs(ramp[name] / operating - 1) > RAMP_TOLERANCE:
            raise StartError(f"after the supply ramp the core resistor holds {ramp[name]:.4g} V ({name}), "
                             f"not the operating point's {operating:.4g} V within {RAMP_TOLERANCE:.0%}")


def core(folder, sizing):
    """Figures of the core bench, with a failing conformity when the core did not start."""
    ramp = read_ramp(folder / "ramp.dat")
    vin, vout = measure.read_table(folder / "core.dat", ("vin", "vout"))
    low = measure.parameter(None, "vin_min")
    high = measure.parameter(None, "vin_max")
    limit = measure.parameter(None, "conformity_max_db")
    figures = measure.core(vin, vout, low, high, sizing.designed_slope(), limit)
    try:
        check_start(ramp, core_volts(sizing))
    except StartError as error:
        print(f"post: {error}; conformity is printed as {DEAD_CORE_DB:g} dB", file=sys.stderr)
        figures["conformity_db"] = DEAD_CORE_DB
        figures["conformity_ok"] = 0
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tiles.logamp.post")
    parser.add_argument("bench", choices=["core"])
    parser.add_argument("--kit", required=True)
    parser.add_argument("--folder", help="default: $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    try:
        folder = args.folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise measure.MeasureError("no --folder and no SIGNOFF_DIR")
        figures = core(pathlib.Path(folder), Sizing.load(args.kit))
    except (measure.MeasureError, SizingError) as error:
        print(f"post: {error}", file=sys.stderr)
        return 1
    measure.report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
