import argparse
import json
import math
import os
import pathlib
import re
import sys

from tiles import measure
from tiles.kits import KitError, load
from tiles.logamp import allowance, circuit, decks, post
from tiles.logamp.studies import cells, crossings, crossings_study

TAIL_FF = (0.0, 5.0, 10.0, 25.0, 50.0)     # on every tail node of one degenerated path
OUTPUT_FF = (0.0, 25.0, 50.0, 100.0)       # on voutp and voutn together
NEAR_ZERO_FF = 10.0                        # the per-fF slopes are fitted up to here
OUTPUTS = ("voutp", "voutn")
# the worst corners come from the cells study's schematic figures
ROLES = (("bandwidth-worst", "bw_mhz"), ("phase-worst", "phase_mismatch_deg"))
VIEW = "schematic"
RESULTS = cells.RESULTS
KITS = cells.KITS
TAIL_NET = re.compile(r"ts([12])p(\d)([ab])")
# the inputs that set the AC figures, here and in the cells study's choice of corners; {kit} is
# the kit's name
INPUTS = ("sizing/{kit}.toml",
          "build/{kit}/spice/logamp.spice",
          "build/{kit}/spice/logamp_bench.spice",
          "benches/ac.sp",
          "tiles/measure.py",
          "tiles/logamp/post.py",
          "signoff/logamp_{kit}.toml",
          "signoff/logamp_{kit}.limits.toml")

# Each path's phase is read at zero input, where every path is small-signal and has a phase
# of its own. The level of largest spread moves as capacitance is added (325 to 50 mV on SKY130
# at tt with 25 fF on path 1) and leaves out the paths that do not carry there, so it is kept
# beside each run for the spread alone.
PHASE_LEVEL_V = 0.0


class SensitivityError(Exception):
    pass


# NODES AND COPIES
def degenerated_paths(tails):
    """{path: its tail nets} from the tail nets ts{stage}p{path}{a|b}; each degenerated stage
    must have both its tails."""
    found = {}
    for net in tails:
        match = TAIL_NET.fullmatch(net)
        if not match:
            raise SensitivityError(f"tail net {net} is not named ts<stage>p<path><a|b>")
        found.setdefault(int(match.group(2)), []).append(net)
    if not found:
        raise SensitivityError("the amplifier has no degenerated tail")
    for path, nets in found.items():
        stages = {net[2] for net in nets}
        lone = [f"ts{stage}p{path}" for stage in sorted(stages)
                if sorted(net[-1] for net in nets if net[2] == stage) != ["a", "b"]]
        if lone:
            raise SensitivityError(f"stage {', '.join(lone)} has not exactly one tail a and one tail b")
    return {path: sorted(found[path]) for path in sorted(found)}


def view_name(group, added_ff):
    return f"{group}_{added_ff:g}ff"


def planned_views(paths):
    """{view: {net: F}}: the bare schematic, each degenerated path's tails at every added
    capacitance and the outputs at every added capacitance."""
    views = {"bare": {}}
    for path, nets in paths.items():
        for added in TAIL_FF[1:]:
            views[view_name(f"path{path}", added)] = {net: added * 1e-15 for net in nets}
    for added in OUTPUT_FF[1:]:
        views[view_name("outputs", added)] = {net: added * 1e-15 for net in OUTPUTS}
    return views


def probe_capacitors(netlist):
    """{net: F} of every probe capacitor in a netlist, wherever it stands."""
    found = {}
    for line in netlist.splitlines():
        words = line.split()
        if not words or not words[0].startswith(allowance.PROBE):
            continue
        value = cells.spice_value(words[3]) if len(words) == 4 and words[2] == "0" else None
        if value is None or words[0] != f"{allowance.PROBE}_{words[1]}":
            raise SensitivityError(f"unreadable probe capacitor: '{line.strip()}'")
        if words[1] in found:
            raise SensitivityError(f"two probe capacitors on {words[1]}")
        found[words[1]] = value
    return found


def checked_copy(schematic, copy, farads):
    """Fails unless the copy is the schematic with a probe capacitor on exactly the named nets,
    each of its value, inside the top subcircuit."""
    if probe_capacitors(schematic):
        raise SensitivityError("the schematic itself holds probe capacitors")
    found = probe_capacitors(copy)
    wanted = {net: value for net, value in farads.items() if value > 0}
    if sorted(found) != sorted(wanted):
        raise SensitivityError(f"the copy has probe capacitors on {', '.join(sorted(found)) or 'no net'}, "
                               f"not on {', '.join(sorted(wanted)) or 'no net'}")
    wrong = [net for net in wanted if abs(found[net] / wanted[net] - 1) > 1e-5]
    if wrong:
        raise SensitivityError(f"the copy's probe capacitors on {', '.join(wrong)} are not the values asked")
    kept = [line for line in copy.splitlines() if not line.split()[:1] or not line.split()[0].startswith(allowance.PROBE)]
    if kept != schematic.splitlines():
        raise SensitivityError("the copy differs from the schematic in more than its probe capacitors")
    top = cells.subcircuits(copy, "the copy")[circuit.NAME][1]
    inside = probe_capacitors("\n".join(top))
    if inside != found:
        raise SensitivityError(f"probe capacitors outside {circuit.NAME}")
    return found


def write_copies(schematic, views, folder, netlists):
    """Each view's copy in its own folder: {view: folder}."""
    written = {}
    for name, farads in views.items():
        text = allowance.with_capacitors(schematic, farads)
        checked_copy(schematic, text, farads)
        written[name] = cells.write_view(folder / name, text, netlists)
    return written


# CORNERS
def chosen_corners(kit_name, root="."):
    """[(corner table, roles)]: the locked tt corner and the cells study's bandwidth-worst and
    phase-worst corners, each corner once."""
    tables = {corner["name"]: corner for corner in cells.corners(kit_name, root)}
    if "tt" not in tables:
        raise SensitivityError(f"the corners on {kit_name} hold no tt")
    roles = {"tt": ["tt"]}
    for role, figure in ROLES:
        name = cells.worst_corner(kit_name, VIEW, figure, root)
        if name not in tables:
            raise SensitivityError(f"the cells study's {role} corner {name} is no corner of the configuration")
        roles.setdefault(name, []).append(role)
    return [(tables[name], names) for name, names in roles.items()]


def inputs(kit_name, root="."):
    """sha256 of every input that sets the study's figures."""
    return crossings_study.hashes(INPUTS, kit_name, root, SensitivityError)


def stale_cells(kit_name, root="."):
    """The study's inputs that the cells study's results record with another hash or not at all."""
    recorded = cells.read_results(kit_name, root).get("inputs")
    if not isinstance(recorded, dict) or not recorded:
        raise SensitivityError(f"the cells study's results on {kit_name} record no inputs")
    return sorted(path for path, digest in inputs(kit_name, root).items() if recorded.get(path) != digest)


# ONE AC RUN
def read_run(folder, kit_name, at, printed):
    """A run's figures from its folder: the spread at its worst level, and every path's phase
    and share at PHASE_LEVEL_V. The folder must give the figures that signoff printed."""
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise SensitivityError(f"no run folder {folder}")
    spread = crossings_study.phase_detail(folder, kit_name, at)
    try:
        table = post.ac_table(folder, circuit.Sizing.load(kit_name), at)
    except measure.MeasureError as error:
        raise SensitivityError(f"{folder}: {error}") from None
    rows = [row for row in table if abs(row.level - PHASE_LEVEL_V) < 1e-9]
    if len(rows) != 1:
        raise SensitivityError(f"{folder}: {len(rows)} levels at {PHASE_LEVEL_V * 1e3:g} mV, not one")
    row = rows[0]
    silent = [str(index) for index, phase in enumerate(row.phases, start=1) if not math.isfinite(phase)]
    if silent:
        raise SensitivityError(f"{folder}: path {', '.join(silent)} has no phase at {PHASE_LEVEL_V * 1e3:g} mV")
    least = min(level.bandwidth for level in table)
    for name, read, tolerance in (("phase_mismatch_deg", spread["spread_deg"], 0.01), ("bw_mhz", least, 0.01)):
        if name not in printed:
            raise SensitivityError(f"{folder}: signoff printed no {name}")
        if abs(read - printed[name]) > tolerance + 1e-4 * abs(printed[name]):
            raise SensitivityError(f"{folder}: the folder reads {name} {read:.4f}, the run printed {printed[name]:.4f}")
    return {"bw_mhz": printed["bw_mhz"],
            "phase_mismatch_deg": printed["phase_mismatch_deg"],
            "phases_deg": {str(index): float(phase) for index, phase in enumerate(row.phases, start=1)},
            "shares": {str(index): float(share) for index, share in enumerate(row.shares, start=1)},
            "spread": {"level_mv": float(spread["level_mv"]), "spread_deg": float(spread["spread_deg"]),
                       "paths": [{"path": entry["path"], "phase_deg": float(entry["phase_deg"]),
                                  "share": float(entry["share"])} for entry in spread["paths"]]}}


# SLOPES
def per_ff(points, up_to=NEAR_ZERO_FF):
    """Least-squares slope in units a fF of [(fF, value)] over the points up to up_to fF."""
    chosen = [(float(added), float(value)) for added, value in points if added <= up_to]
    if len({added for added, _ in chosen}) < 2:
        raise SensitivityError(f"a slope needs two capacitances up to {up_to:g} fF, got {len(chosen)} points")
    if not all(math.isfinite(added) and math.isfinite(value) for added, value in chosen):
        raise SensitivityError("a slope over a figure that is not finite")
    mean_x = sum(added for added, _ in chosen) / len(chosen)
    mean_y = sum(value for _, value in chosen) / len(chosen)
    return (sum((added - mean_x) * (value - mean_y) for added, value in chosen)
            / sum((added - mean_x) ** 2 for added, _ in chosen))


def most_sensitive(slopes):
    """The path whose own phase moves most a fF, from {path: deg/fF}."""
    if not slopes:
        raise SensitivityError("no slope to pick from")
    if not all(math.isfinite(value) for value in slopes.values()):
        raise SensitivityError("a slope that is not finite")
    return max(slopes, key=lambda path: abs(slopes[path]))


def slopes(rows, path):
    """Per-fF slopes of every path's phase in one loaded path's table. The spread gets none,
    because its worst level and pair of paths change within the first 10 fF."""
    phases = {index: per_ff([(row["added_ff"], row["phases_deg"][index]) for row in rows])
              for index in rows[0]["phases_deg"]}
    return {"own_deg_per_ff": phases[str(path)], "phases_deg_per_ff": phases}


# THE STUDY
def study(kit, out, jobs, root="."):
    out = pathlib.Path(out) / kit.name
    out.mkdir(parents=True, exist_ok=True)
    stale = stale_cells(kit.name, root)
    if stale:
        raise SensitivityError(f"the cells study's results on {kit.name} are older than {', '.join(stale)}: "
                               f"run make -C doc/studies/cells KIT={kit.name}")
    before = inputs(kit.name, root)
    made = crossings_study.commit(root, cells.OUTPUTS)
    chosen = chosen_corners(kit.name, root)
    tables = [table for table, _ in chosen]
    names = [table["name"] for table in tables]
    frequencies = {table.get("params", {}).get("f_phase") for table in tables}
    if len(frequencies) != 1 or not isinstance(next(iter(frequencies)), (int, float)):
        raise SensitivityError(f"the corners {', '.join(names)} do not share one f_phase")
    at = next(iter(frequencies))
    print(f"{kit.name}: corners " + ", ".join(f"{table['name']} ({', '.join(roles)})" for table, roles in chosen),
          flush=True)

    # copies
    netlists = pathlib.Path(root) / "build" / kit.name
    schematic_path = netlists / "spice" / "logamp.spice"
    if not schematic_path.is_file():
        raise SensitivityError(f"no {schematic_path}: run make all first")
    schematic = schematic_path.read_text()
    paths = degenerated_paths(allowance.node_classes(circuit.logamp(circuit.Sizing.load(kit.name)))["tails"])
    views = planned_views(paths)
    folders = write_copies(schematic, views, out / "views", netlists)

    # runs through signoff
    runs = {}
    for view, folder in folders.items():
        printed = cells.simulate(kit.name, view, folder, ("ac",), out / "runs", jobs, root, chosen=tables)
        runs[view] = {name: read_run(out / "runs" / view / "spec" / "ac" / name, kit.name, at, printed[name])
                      for name in names}
        print(f"{kit.name}: {view}: " + ", ".join(
            f"{name} {runs[view][name]['phase_mismatch_deg']:.2f} deg {runs[view][name]['bw_mhz']:.1f} MHz"
            for name in names), flush=True)

    # tables
    tails, outputs, near_zero, sensitive = {}, {}, {}, {}
    for name in names:
        tails[name] = {}
        near_zero[name] = {}
        for path in paths:
            rows = [{"added_ff": added,
                     **runs["bare" if added == 0 else view_name(f"path{path}", added)][name]} for added in TAIL_FF]
            tails[name][str(path)] = rows
            near_zero[name][str(path)] = slopes(rows, path)
        outputs[name] = [{"added_ff": added,
                          **{key: runs["bare" if added == 0 else view_name("outputs", added)][name][key]
                             for key in ("bw_mhz", "phase_mismatch_deg")}} for added in OUTPUT_FF]
        sensitive[name] = most_sensitive({path: entry["own_deg_per_ff"] for path, entry in near_zero[name].items()})

    if inputs(kit.name, root) != before:
        raise SensitivityError("an input changed while the study ran")
    return {
        "generated_by": f"python3 -m tiles.logamp.studies.sensitivity --kit {kit.name} "
                        f"(make -C doc/studies/cells KIT={kit.name}); do not edit",
        "kit": kit.name,
        "commit": made,
        "inputs": before,
        "cells_commit": cells.read_results(kit.name, root).get("commit"),
        "netlist": "the schematic with junction areas",
        "f_phase_hz": at,
        "phase_level_mv": PHASE_LEVEL_V * 1e3,
        "phase_reading": "each path's phase at zero input, where every path is small-signal; the level of "
                         "largest spread and its carrying paths are kept under spread in every row",
        "corners": [{"name": table["name"], "roles": roles} for table, roles in chosen],
        "tail_nodes": {str(path): nets for path, nets in paths.items()},
        "tail_ff": list(TAIL_FF),
        "output_ff": list(OUTPUT_FF),
        "output_nets": list(OUTPUTS),
        "near_zero_ff": NEAR_ZERO_FF,
        "tails": tails,
        "outputs": outputs,
        "per_ff": near_zero,
        "most_sensitive_path": sensitive,
    }


def results_path(kit_name, root="."):
    return pathlib.Path(root) / RESULTS / f"{kit_name}_sensitivity.json"


def read_results(kit_name, root="."):
    path = results_path(kit_name, root)
    if not path.is_file():
        raise SensitivityError(f"no results {path}: run make -C doc/studies/cells KIT={kit_name}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SensitivityError(f"{path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tiles.logamp.studies.sensitivity")
    parser.add_argument("--kit", required=True, choices=KITS)
    parser.add_argument("--out", default="build/studies/sensitivity")
    parser.add_argument("--jobs", type=int, default=max(1, (os.cpu_count() or 2) // 2))
    args = parser.parse_args(argv)
    try:
        kit = load(args.kit)
        results = study(kit, args.out, args.jobs)
        path = results_path(kit.name)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(results, indent=1) + "\n")
        print(f"wrote {path}")
    except (KitError, SensitivityError, cells.CellError, allowance.AllowanceError, circuit.SizingError,
            crossings.CrossingError, crossings_study.StudyError, decks.StudyError) as error:
        print(f"sensitivity: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
