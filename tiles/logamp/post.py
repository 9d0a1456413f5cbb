import argparse
import math
import os
import pathlib
import sys
from typing import NamedTuple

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
# largest move of the output over the second half of a transfer level, in dB of input at the
# designed slope
SETTLED_DB = 0.05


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


def transfer(folder, sizing):
    """Input, output and supply current in mA at the end of each level of the transfer staircase."""
    time, level, vin, vout, idd = measure.read_table(folder / "stair.dat", ("time", "level", "vin", "vout", "idd"))
    ends = measure.staircase(time, level, vout, SETTLED_DB * sizing.designed_slope())
    return vin[ends], vout[ends], idd[ends]


def core(folder, sizing):
    """Figures of the core bench, with a failing conformity when the core did not start."""
    ramp = read_ramp(folder / "ramp.dat")
    vin, vout, idd = transfer(folder, sizing)
    low = measure.parameter(None, "vin_min")
    high = measure.parameter(None, "vin_max")
    limit = measure.parameter(None, "conformity_max_db")
    figures = measure.core(vin, vout, low, high, sizing.designed_slope(), limit)
    figures["idd_ma"] = float(idd.max())
    try:
        check_start(ramp, core_volts(sizing))
    except StartError as error:
        # a core that did not start has no offset to speak of, so vos_mv is left out and its
        # row fails for want of the figure
        print(f"post: {error}; conformity is printed as {DEAD_CORE_DB:g} dB and vos_mv is not printed",
              file=sys.stderr)
        figures["conformity_db"] = DEAD_CORE_DB
        figures["conformity_ok"] = 0
        return figures
    figures["vos_mv"] = measure.offset_mv(*measure.read_table(folder / "zero.dat", ("vin", "vout", "gain")))
    return figures


# AC BENCH
PATHS = 4
REFERENCE_HZ = 1e3      # the sweep's first point, against which gain and phase are taken


def read_count(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no level count")
    words = path.read_text().split()
    count = int(words[0]) if len(words) == 1 and words[0].isdigit() else 0
    if count < 1:
        raise measure.MeasureError(f"{path}: expected one positive count of levels as a whole number")
    return count


def ac_levels(folder):
    """(level, frequency, output, path responses, and the paths' common mode and tail voltages
    at the first point) of each level."""
    count = read_count(folder / "ac_levels.dat")
    paths = range(1, PATHS + 1)
    columns = ["frequency", "level", "out_re", "out_im"]
    for path in paths:
        columns += [f"p{path}_re", f"p{path}_im", f"c{path}_re", f"t{path}_re"]
    levels = []
    for index in range(count):
        table = dict(zip(columns, measure.read_table(folder / f"ac_{index}.dat", columns)))
        frequency = table["frequency"]
        if abs(frequency[0] / REFERENCE_HZ - 1) > 1e-6:
            raise measure.MeasureError(f"ac_{index}.dat starts at {frequency[0]:g} Hz, not {REFERENCE_HZ:g} Hz")
        output = table["out_re"] + 1j * table["out_im"]
        responses = [table[f"p{path}_re"] + 1j * table[f"p{path}_im"] for path in paths]
        commons = [table[f"c{path}_re"][0] for path in paths]
        tails = [table[f"t{path}_re"][0] for path in paths]
        levels.append((table["level"][0], frequency, output, responses, commons, tails))
    return levels


def followers(folder):
    """Each summing tail's common-mode gain from its pair's gates at zero input."""
    columns = [name for path in range(1, PATHS + 1) for name in (f"c{path}", f"t{path}")]
    table = dict(zip(columns, measure.read_table(folder / "cm.dat", columns)))
    gains = []
    for path in range(1, PATHS + 1):
        if table[f"c{path}"][0] == 0:
            raise measure.MeasureError(f"cm.dat: no common-mode signal on path {path}")
        gains.append(table[f"t{path}"][0] / table[f"c{path}"][0])
    return gains


def path_phase(frequency, response, at, share):
    """A path's phase, or nan for a path that carries nothing and has no phase at all."""
    try:
        return measure.phase_at(frequency, response, at)
    except measure.MeasureError:
        if share >= measure.CARRYING:
            raise
        return math.nan


class Level(NamedTuple):
    level: float            # differential DC input, V
    bandwidth: float        # MHz
    phases: list            # each path's phase at f_phase against its own at 1 kHz, deg
    shares: list            # each path's share of the summing pairs' current
    spread: float           # largest spread among carrying paths, deg


def ac_table(folder, sizing, at):
    """Bandwidth, path phases, shares and spread at each level of the AC bench."""
    weights = [sizing.number("tails.wide")] + [sizing.number("tails.narrow")] * (PATHS - 1)
    gains = followers(folder)
    table = []
    for level, frequency, output, responses, commons, tails in ac_levels(folder):
        bandwidth = measure.bandwidth(frequency, output) / 1e6
        carried = measure.shares([response[0].real for response in responses], commons, tails, gains, weights)
        phases = [path_phase(frequency, response, at, share) for response, share in zip(responses, carried)]
        table.append(Level(level, bandwidth, phases, list(carried), measure.spread(phases, carried)))
    return table


def ac(folder, sizing, at):
    """Worst bandwidth over the levels, and the largest phase spread at `at` among the paths
    that carry at each level."""
    figures = {"bw_mhz": math.inf, "phase_mismatch_deg": 0.0}
    print(f"{'level mV':>9} {'bw MHz':>8} " + " ".join(f"{'ph' + str(path):>7}" for path in range(1, PATHS + 1))
          + " " + " ".join(f"{'sh' + str(path):>6}" for path in range(1, PATHS + 1)) + f" {'spread':>7}",
          file=sys.stderr)
    for row in ac_table(folder, sizing, at):
        figures["bw_mhz"] = min(figures["bw_mhz"], row.bandwidth)
        figures["phase_mismatch_deg"] = max(figures["phase_mismatch_deg"], row.spread)
        print(f"{row.level * 1e3:9.3f} {row.bandwidth:8.1f} " + " ".join(f"{phase:7.1f}" for phase in row.phases)
              + " " + " ".join(f"{share:6.3f}" for share in row.shares) + f" {row.spread:7.2f}", file=sys.stderr)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tiles.logamp.post")
    parser.add_argument("bench", choices=["core", "ac"])
    parser.add_argument("--kit", required=True)
    parser.add_argument("--folder", help="default: $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    try:
        folder = args.folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise measure.MeasureError("no --folder and no SIGNOFF_DIR")
        sizing = Sizing.load(args.kit)
        if args.bench == "core":
            figures = core(pathlib.Path(folder), sizing)
        else:
            figures = ac(pathlib.Path(folder), sizing, measure.parameter(None, "f_phase"))
    except (measure.MeasureError, SizingError) as error:
        print(f"post: {error}", file=sys.stderr)
        return 1
    measure.report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
