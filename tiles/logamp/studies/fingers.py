import argparse
import math
import os
import pathlib
import re
import sys
import time

from tiles.kits import KitError, load
from tiles.logamp import decks
from tiles.logamp.studies import crossings

BENCHES = ("core", "ac", "noise", "tran")
CELLS = ("logamp", "logamp_bench")
BUDGET_S = 40.0                  # the extracted core bench, one run on one core
NODE_V = 1e-6                    # largest node difference between the two operating points
SUPPLY = 1e-6                    # largest supply-current difference, as a share
CIRCUIT_END = ".control"


class FingerError(Exception):
    pass


# THE COPY
def per_finger(netlist):
    """The netlist with every device of m fingers written as m devices of one finger under the
    same nets, as an extracted netlist holds them, and the names of the split instances."""
    lines, split = [], set()
    for line in netlist.splitlines():
        if not line.startswith("X") or " m=" not in line:
            lines.append(line)
            continue
        match = re.search(r" m=(\d+)(?= |$)( mult=(\d+)(?= |$))?", line)
        if not match or (match.group(3) and match.group(3) != match.group(1)):
            raise FingerError(f"unreadable finger count: {line}")
        fingers = int(match.group(1))
        if fingers < 1:
            raise FingerError(f"unreadable finger count: {line}")
        if fingers == 1:
            lines.append(line)
            continue
        name, rest = line.split(" ", 1)
        single = rest.replace(match.group(0), " m=1" + (" mult=1" if match.group(2) else ""))
        lines += [f"{name}_{finger} {single}" for finger in range(fingers)]
        split.add(name.lower())
    if not split:
        raise FingerError("no device has more than one finger")
    return "\n".join(lines) + "\n", split


def write_copy(netlists, folder):
    """The rendered netlists with the amplifier's written per finger; returns the split instances."""
    source = pathlib.Path(netlists) / "spice"
    (folder / "spice").mkdir(parents=True, exist_ok=True)
    split = set()
    for name in CELLS:
        path = source / f"{name}.spice"
        if not path.is_file():
            raise FingerError(f"no {path}: run make all first")
        text = path.read_text()
        if name == "logamp":
            text, split = per_finger(text)
        (folder / "spice" / f"{name}.spice").write_text(text)
    return split


# OPERATING POINT
def op_deck(bench):
    """The AC bench's circuit at zero input with an operating point written as ASCII raw data."""
    if CIRCUIT_END not in bench:
        raise FingerError("the AC bench has no control section")
    circuit = bench[:bench.index(CIRCUIT_END)]
    return circuit + "\n".join([CIRCUIT_END, "op", "set filetype = ascii", "write op.raw", ".endc", ".end", ""])


def read_raw(path):
    """({node: V}, {branch: A}) of a one-point ASCII raw file."""
    if not path.is_file():
        raise FingerError(f"no {path}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise FingerError(f"{path} is not an ASCII raw file") from None
    names = [line.split()[1:3] for line in lines[names_at:names_at + count] if len(line.split()) == 3]
    words = " ".join(lines[values_at:]).split()
    if len(names) != count or len(words) != count + 1:
        raise FingerError(f"{path}: {count} vectors named, {len(names)} read, {len(words) - 1} values")
    try:
        values = [float(word) for word in words[1:]]
    except ValueError:
        raise FingerError(f"{path}: unreadable value") from None
    if not all(math.isfinite(value) for value in values):
        raise FingerError(f"{path}: a value is not finite")
    nodes = {name: value for (name, kind), value in zip(names, values) if kind == "voltage"}
    branches = {name: value for (name, kind), value in zip(names, values) if kind == "current"}
    if not nodes or not branches:
        raise FingerError(f"{path}: no node voltages or no branch currents")
    return nodes, branches


def compare(schematic, copy, split):
    """(largest node difference in V, its node, supply-current difference as a share), from two
    read_raw results. Every node of the schematic must be in the copy, except those inside a
    split device."""
    def inside(name):
        return any(part in split for part in re.split(r"[.()]", name.lower()))

    (nodes, branches), (copy_nodes, copy_branches) = schematic, copy
    missing = [name for name in nodes if name not in copy_nodes and not inside(name)]
    if missing:
        raise FingerError(f"the copy has no node {', '.join(sorted(missing)[:5])}")
    shared = [name for name in nodes if name in copy_nodes]
    if not shared:
        raise FingerError("the two operating points share no node")
    worst = max(shared, key=lambda name: abs(copy_nodes[name] - nodes[name]))
    supply = next((name for name in branches if name.lower() == "i(vsup)"), None)
    if supply is None or supply not in copy_branches or branches[supply] == 0:
        raise FingerError("no supply current i(vsup) in both operating points")
    share = copy_branches[supply] / branches[supply] - 1
    return abs(copy_nodes[worst] - nodes[worst]), worst, share


def check(difference, node, share):
    if difference > NODE_V:
        raise FingerError(f"node {node} moved {difference * 1e6:.3f} uV, over {NODE_V * 1e6:g} uV")
    if abs(share) > SUPPLY:
        raise FingerError(f"the supply current moved {share:.2e}, over {SUPPLY:g}")


def mos_count(netlist, kit, top="logamp"):
    """MOS devices under the top cell once every subcircuit is flattened."""
    models = {kit.models["nmos"], kit.models["pmos"]}
    cells, name = {}, None
    for line in netlist.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            name = words[1]
            cells[name] = []
        elif words[:1] == [".ends"]:
            name = None
        elif name and line.startswith("X"):
            cells[name].append([word for word in words[1:] if "=" not in word][-1])
    if top not in cells:
        raise FingerError(f"no subcircuit {top}")

    def count(cell):
        return sum(1 if called in models else count(called)
                   for called in cells[cell] if called in models or called in cells)
    return count(top)


# BENCH TIMES
def over_budget(seconds):
    return seconds > BUDGET_S


def run_at_tt(kit, netlists, bench, folder):
    """A bench on the netlists in netlists/spice at the locked tt corner, as signoff composes it.
    Returns ngspice's output and the run's time in s."""
    locked = crossings.locked_tt(kit.name)
    text = decks.bench_deck(kit, bench, netlists, locked.vdd, locked.parameters)
    started = time.monotonic()
    output = decks.ngspice(kit, text, folder)
    return output, time.monotonic() - started


def same_operating_point(kit, netlists, copy, split, out, benches=pathlib.Path("benches")):
    """The two views' operating points at tt and zero input; fails when they differ."""
    bench = op_deck((benches / "ac.sp").read_text())
    points = []
    for view, folder in (("schematic", netlists), ("per_finger", copy)):
        run_at_tt(kit, folder, bench, out / view)
        points.append(read_raw(out / view / "op.raw"))
    found = compare(*points, split)
    check(*found)
    return found


def study(kit, out, benches=pathlib.Path("benches")):
    netlists = pathlib.Path("build") / kit.name
    copy = out / "netlists"
    split = write_copy(netlists, copy)
    counts = [mos_count((folder / "spice" / "logamp.spice").read_text(), kit) for folder in (netlists, copy)]
    print(f"{kit.name}: {counts[0]} MOS devices in the schematic, {counts[1]} in the per-finger copy "
          f"({len(split)} instances split)")

    difference, node, share = same_operating_point(kit, netlists, copy, split, out / "op", benches)
    print(f"{kit.name}: operating point at tt and zero input, largest node difference {difference * 1e6:.3f} uV "
          f"({node}), supply current {share:+.1e}")

    print(f"{kit.name}: one run a bench at tt on one core, in s")
    print("| bench | schematic | per-finger copy |")
    print("|---|---|---|")
    times = {}
    for bench in BENCHES:
        deck = (benches / f"{bench}.sp").read_text()
        times[bench] = [run_at_tt(kit, folder, deck, out / bench / view)[1]
                        for view, folder in (("schematic", netlists), ("per_finger", copy))]
        print(f"| {bench} | {times[bench][0]:.1f} | {times[bench][1]:.1f} |", flush=True)
    if over_budget(times["core"][1]):
        raise FingerError(f"the core bench took {times['core'][1]:.1f} s on the per-finger copy, over "
                          f"{BUDGET_S:g} s")
    return times


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tiles.logamp.studies.fingers")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--out", default="build/studies/fingers")
    args = parser.parse_args(argv)

    try:
        kit = load(args.kit)

        # every run on one core, the first that this process may use
        os.sched_setaffinity(0, {min(os.sched_getaffinity(0))})
        study(kit, pathlib.Path(args.out) / kit.name)
    except (KitError, FingerError, crossings.CrossingError, decks.StudyError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
