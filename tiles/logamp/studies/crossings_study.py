import argparse
import hashlib
import json
import math
import os
import pathlib
import re
import subprocess
import sys

from tiles import measure
from tiles.logamp import post
from tiles.logamp.circuit import Sizing, SizingError
from tiles.logamp.studies import crossings

# The crossings study: the core and AC benches at every crossing of the specification's ranges
# through signoff's own runner (signoff sim), on a scratch configuration that includes nothing
# locked; the input common mode at +-50 mV at the three crossings of least margin; the mismatch
# yield at the crossing where conformity is worst at minimum supply. It writes each kit's
# results to doc/studies/crossings/<kit>.json, from which tiles.logamp.studies.crossings_doc writes
# doc/crossings.rst.

# the binding rows that the study reads, each from one bench's figure
ROWS = (("conformity", "core", "conformity_db"),
        ("slope", "core", "slope_ratio"),
        ("bandwidth", "ac", "bw_mhz"),
        ("phase_mismatch", "ac", "phase_mismatch_deg"),
        ("supply_current", "core", "idd_ma"))
# every figure that each run must give
FIGURES = {"core": ("conformity_db", "conformity_neg_db", "slope_ratio", "idd_ma", "conformity_ok"),
           "ac": ("bw_mhz", "phase_mismatch_deg")}
# the phase budget that extraction needs (architecture, Budgets), under the 20 deg row
PHASE_BUDGET_DEG = 10.0
# the input common-mode shift and the number of crossings that get it
COMMON_MODE_V = 0.05
WORST_COUNT = 3
VICM_LINE = re.compile(r"^\.param logamp_vicm = (\S+)$", re.MULTILINE)
# the inputs whose hashes the results record; {kit} is the kit's name
INPUTS = ("sizing/{kit}.toml",
          "build/{kit}/spice/logamp.spice",
          "build/{kit}/spice/logamp_bench.spice",
          "benches/core.sp",
          "benches/ac.sp",
          "tiles/measure.py",
          "tiles/logamp/post.py",
          "signoff/logamp_{kit}.limits.toml")
RESULTS = pathlib.Path("doc/studies/crossings")
OUTPUTS = (str(RESULTS), "doc/crossings.rst")
KITS = ("sky130", "sg13g2")


class StudyError(Exception):
    pass


# LIMITS
def row_limits(kit_name, root="."):
    """(least, greatest) of each binding row, from the locked limits; None where unbounded."""
    limits = crossings.locked_limits(kit_name, root)
    found = {}
    for row, bench, figure in ROWS:
        rows = [spec for spec in limits.get("spec", []) if spec.get("name") == row]
        if len(rows) != 1 or rows[0].get("figure") != f"{bench}.{figure}":
            raise StudyError(f"the locked limits on {kit_name}: no single row {row} on {bench}.{figure}")
        low, high = rows[0].get("min"), rows[0].get("max")
        if low is None and high is None:
            raise StudyError(f"the locked limits on {kit_name}: row {row} has no min or max")
        found[row] = (low, high)
    return found


def margin(value, low, high):
    """Distance inside the nearer bound (negative outside), and the same as a share of the
    limit: of the bound itself for a one-sided row, of half the band for a two-sided one."""
    distances = [value - low] if low is not None else []
    distances += [high - value] if high is not None else []
    if low is not None and high is not None:
        scale = (high - low) / 2
    else:
        scale = abs(low if low is not None else high)
    least = min(distances)
    return least, least / scale


# SIGNOFF'S PRINTOUT
def read_printout(text, names):
    """Each crossing's figures from signoff sim's lines 'BENCH CORNER: a=1, b=2', and the runs
    that gave no figures or lacked one, as {(bench, crossing): reason}."""
    figures = {name: {} for name in names}
    seen, failures = set(), {}
    for line in text.splitlines():
        match = re.match(r"^(\S+) (\S+?)( mismatch)?: (.*)$", line)
        if not match or match.group(1) not in FIGURES:
            continue
        bench, name, mismatch, body = match.groups()
        if name not in figures:
            raise StudyError(f"a run at {name}, which is no crossing of the study: {line}")
        if mismatch:
            raise StudyError(f"a mismatch line where the study runs no samples: {line}")
        if (bench, name) in seen:
            raise StudyError(f"two lines for {bench} at {name}")
        seen.add((bench, name))
        values = {}
        for item in body.split(", "):
            pair = re.fullmatch(r"(\w+)=(\S+)", item)
            number = _number(pair.group(2)) if pair else None
            if number is None:
                values = None
                break
            values[pair.group(1)] = number
        if values is None:
            failures[(bench, name)] = body
            continue
        missing = [figure for figure in FIGURES[bench] if figure not in values]
        if missing:
            failures[(bench, name)] = f"no {', '.join(missing)}"
        figures[name].update({figure: values[figure] for figure in FIGURES[bench] if figure in values})
    for name in names:
        for bench in FIGURES:
            if (bench, name) not in seen:
                failures[(bench, name)] = "no line in the printout"
    return figures, failures


def _number(text):
    try:
        number = float(text)
    except ValueError:
        return None
    return number if math.isfinite(number) else None


def read_figures(path, names):
    """Figures that a post step wrote as 'name = number' lines; other lines must be the post
    step's own messages ('post: ...')."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no post log")
    found = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("post: "):
            continue
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        number = _number(match.group(2)) if match else None
        if number is None:
            raise StudyError(f"{path}: unreadable line '{line}'")
        if match.group(1) in found:
            raise StudyError(f"{path}: {match.group(1)} printed twice")
        found[match.group(1)] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise StudyError(f"{path}: no {', '.join(missing)}")
    return {name: found[name] for name in names}


def summary_range(text, bench, name, figure):
    """(least, greatest) of a figure over the samples, from signoff sim's summary line
    'BENCH CORNER mismatch: figure=LOW..HIGH(sigma S), ...', or (v, v) where every sample
    printed the same value."""
    lines = [line for line in text.splitlines() if line.startswith(f"{bench} {name} mismatch: ")]
    if len(lines) != 1:
        raise StudyError(f"expected one summary line of {bench} at {name} over its samples, found {len(lines)}")
    found = re.search(rf"(?:^|, |: ){figure}=([^,(]+)", lines[0])
    if not found:
        raise StudyError(f"the summary of {bench} at {name} has no {figure}: {lines[0]}")
    words = found.group(1).split("..")
    numbers = [_number(word) for word in words]
    if len(words) not in (1, 2) or None in numbers:
        raise StudyError(f"the summary of {bench} at {name} reads {figure}={found.group(1)}")
    return numbers[0], numbers[-1]


# WORST CROSSINGS
def worst_by_row(figures, limits, order):
    """Each row's crossing of least margin, the first in `order` among equals."""
    worst = {}
    for row, bench, figure in ROWS:
        low, high = limits[row]
        best = None
        for name in order:
            value = figures[name][figure]
            distance, share = margin(value, low, high)
            if best is None or distance < best["margin"]:
                best = {"crossing": name, "value": value, "margin": distance, "share": share}
        worst[row] = best
    return worst


def least_share(figures_of_one, limits):
    """(share, row) of the row with least margin at one crossing."""
    return min((margin(figures_of_one[figure], *limits[row])[1], row) for row, bench, figure in ROWS)


def worst_crossings(figures, limits, order, count=WORST_COUNT):
    """The `count` crossings of least margin as a share of the limit, over every row."""
    ranked = sorted(order, key=lambda name: (least_share(figures[name], limits)[0], order.index(name)))
    return ranked[:count]


def yield_crossing(figures, corners, vdd_min):
    """The crossing at minimum supply where conformity is worst, the first among equals."""
    low = [corner["name"] for corner in corners if corner["vdd"] == vdd_min]
    if not low:
        raise StudyError(f"no crossing at the minimum supply {vdd_min:g} V")
    return max(low, key=lambda name: (figures[name]["conformity_db"], -low.index(name)))


# COMMON MODE
def shift_common_mode(text, shift):
    """The bench values with the input common mode moved by `shift` volts."""
    found = VICM_LINE.findall(text)
    if len(found) != 1 or _number(found[0]) is None:
        raise StudyError(f"expected one line '.param logamp_vicm = <number>', found {len(found)}")
    moved = float(found[0]) + shift
    return VICM_LINE.sub(f".param logamp_vicm = {moved:.6g}", text), moved


def check_shifted(deck, include):
    """Fail unless a run's deck includes the shifted bench values."""
    deck = pathlib.Path(deck)
    if not deck.is_file():
        raise StudyError(f"{deck}: no run deck")
    if f'.include "{pathlib.Path(include).resolve()}"' not in deck.read_text():
        raise StudyError(f"{deck} does not include the shifted bench values {include}")


# PHASE OVER THE BUDGET
def phase_detail(folder, kit_name, at):
    """The level of largest spread among carrying paths, with each carrying path's phase and
    share, read again from an AC run's folder."""
    try:
        table = post.ac_table(pathlib.Path(folder), Sizing.load(kit_name), at)
    except (measure.MeasureError, SizingError) as error:
        raise StudyError(f"{folder}: {error}") from None
    row = max(table, key=lambda level: level.spread)
    paths = [{"path": index + 1, "phase_deg": phase, "share": share}
             for index, (phase, share) in enumerate(zip(row.phases, row.shares)) if share >= measure.CARRYING]
    return {"level_mv": row.level * 1e3, "spread_deg": row.spread, "paths": paths}


# INPUTS
def inputs(kit_name, root="."):
    """sha256 of every input that sets the study's figures."""
    config = crossings.project(kit_name, root)
    if config.get("library", {}).get("layout"):
        raise StudyError(f"signoff/logamp_{kit_name}.toml names a layout: the study must take the extracted "
                         "netlist among its inputs and run on it")
    return hashes(INPUTS, kit_name, root)


def hashes(patterns, kit_name, root=".", error=StudyError):
    """{path: sha256} of each input named by a pattern, {kit} the kit's name; a missing input
    raises error."""
    found = {}
    for pattern in patterns:
        path = pathlib.Path(root) / pattern.format(kit=kit_name)
        if not path.is_file():
            raise error(f"no input {path}: run make all first")
        found[pattern.format(kit=kit_name)] = hashlib.sha256(path.read_bytes()).hexdigest()
    return found


def read_results(kit_name, root="."):
    path = pathlib.Path(root) / RESULTS / f"{kit_name}.json"
    if not path.is_file():
        raise StudyError(f"no results {path}: run make -C doc/studies/crossings KIT={kit_name}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise StudyError(f"{path}: {error}") from None


def stale(kit_name, root="."):
    """Inputs whose hash no longer matches the one that the results record."""
    recorded = read_results(kit_name, root).get("inputs")
    if not isinstance(recorded, dict) or not recorded:
        raise StudyError(f"the results on {kit_name} record no inputs")
    now = inputs(kit_name, root)
    return sorted(path for path in set(recorded) | set(now) if recorded.get(path) != now.get(path))


# RUNS
def sim(config, benches, out, jobs, log, corner=None, samples=0):
    command = ["signoff", "sim", str(config), *benches, "--out", str(out), "-j", str(jobs),
               "--samples", str(samples)]
    if corner:
        command += ["--corner", corner]
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(command, capture_output=True, text=True, env=environment)
    pathlib.Path(log).write_text(result.stdout + result.stderr)
    return result.stdout, result.returncode


def checked(printout, names, code, log):
    """The figures of a sim's printout; fails on a run without its figures, then on an exit code
    that the printout does not explain."""
    figures, failures = read_printout(printout, names)
    if failures:
        listed = "; ".join(f"{bench} at {name}: {reason}" for (bench, name), reason in sorted(failures.items()))
        raise StudyError(f"{len(failures)} runs gave no figures: {listed}")
    if code != 0:
        raise StudyError(f"signoff sim exited with {code}; see {log}")
    return figures


def commit(root=".", outputs=()):
    """The commit that a run is made at, marked +changes where a tracked file differs from it.
    outputs: the study's own results, which an earlier kit of the same run may have written."""
    def git(*words):
        return subprocess.run(["git", *words], cwd=root, capture_output=True, text=True).stdout.strip()
    head = git("rev-parse", "--short", "HEAD")
    if not head:
        raise StudyError("no git commit to name")
    changed = git("status", "--porcelain", "--untracked-files=no", "--", ".",
                  *(f":(exclude){path}" for path in outputs))
    return head + ("+changes" if changed else "")


def run(kit_name, out, jobs, root="."):
    """Every run of the study on one kit; returns the results."""
    out = pathlib.Path(out) / kit_name
    out.mkdir(parents=True, exist_ok=True)
    limits = row_limits(kit_name, root)
    params = crossings.locked_parameters(kit_name, root)
    corners = crossings.corners(kit_name, root)
    order = [corner["name"] for corner in corners]
    before = inputs(kit_name, root)
    made = commit(root, OUTPUTS)

    # the grid
    config = out / f"crossings_{kit_name}.toml"
    config.write_text(crossings.configuration(kit_name, root))
    printout, code = sim(config, FIGURES, out / "grid", jobs, out / "grid.out")
    figures = checked(printout, order, code, out / "grid.out")

    # phase over the budget
    over = []
    for name in order:
        if figures[name]["phase_mismatch_deg"] > PHASE_BUDGET_DEG:
            detail = phase_detail(out / "grid" / "spec" / "ac" / name, kit_name, params["f_phase"])
            if abs(detail["spread_deg"] - figures[name]["phase_mismatch_deg"]) > 0.01:
                raise StudyError(f"{name}: the AC folder reads {detail['spread_deg']:.3f} deg, the run printed "
                                 f"{figures[name]['phase_mismatch_deg']:.3f}")
            over.append({"crossing": name, **detail})

    # the common mode at the crossings of least margin
    worst = worst_crossings(figures, limits, order)
    includes = crossings.project(kit_name, root)["spice"].get("include", [])
    if len(includes) != 1:
        raise StudyError(f"signoff/logamp_{kit_name}.toml: expected one spice include, the bench values")
    bench_values = pathlib.Path(root) / includes[0]
    common = []
    for sign, label in ((1, "plus"), (-1, "minus")):
        text, moved = shift_common_mode(bench_values.read_text(), sign * COMMON_MODE_V)
        include = out / f"cm_{label}" / bench_values.name
        include.parent.mkdir(parents=True, exist_ok=True)
        include.write_text(text)
        config = out / f"cm_{label}.toml"
        config.write_text(crossings.configuration(kit_name, root, name=f"crossings_{kit_name}_cm_{label}",
                                                  include=[str(include.resolve())], chosen=worst))
        printout, code = sim(config, FIGURES, out / f"cm_{label}" / "runs", jobs, out / f"cm_{label}.out")
        shifted = checked(printout, worst, code, out / f"cm_{label}.out")
        for name in worst:
            for bench in FIGURES:
                check_shifted(out / f"cm_{label}" / "runs" / "spec" / bench / name / "run.sp", include)
            common.append({"crossing": name, "shift_mv": sign * COMMON_MODE_V * 1e3, "vicm_v": moved,
                           "figures": shifted[name]})

    # the mismatch yield
    locked = crossings.locked_tt(kit_name, root)
    chosen = yield_crossing(figures, corners, params["vdd_min"])
    printout, code = sim(out / f"crossings_{kit_name}.toml", ["core"], out / "yield", jobs, out / "yield.out",
                         corner=chosen, samples=locked.samples)
    if code != 0:
        raise StudyError(f"signoff sim of the mismatch samples exited with {code}; see {out / 'yield.out'}")
    samples = [read_figures(out / "yield" / "spec" / "core" / f"{chosen}_sample_{index}" / "post.log",
                            ("conformity_db", "conformity_ok"))
               for index in range(1, locked.samples + 1)]
    met = sum(1 for sample in samples if sample["conformity_ok"] == 1)
    worst_sample = max(sample["conformity_db"] for sample in samples)
    # the samples' folders against signoff's own summary of the same runs
    least, greatest = summary_range(printout, "core", chosen, "conformity_db")
    if abs(greatest - worst_sample) > 1e-4 * max(1.0, abs(worst_sample)):
        raise StudyError(f"the samples' folders read a worst conformity of {worst_sample:g} dB, signoff's summary "
                         f"{greatest:g} dB")
    yield_row = {"crossing": chosen, "samples": locked.samples, "met": met, "share": met / locked.samples,
                 "worst_conformity_db": worst_sample}

    if inputs(kit_name, root) != before:
        raise StudyError("an input changed while the study ran")
    return {
        "generated_by": f"python3 -m tiles.logamp.studies.crossings_study --kit {kit_name} "
                        f"(make -C doc/studies/crossings KIT={kit_name}); do not edit",
        "kit": kit_name,
        "commit": made,
        "inputs": before,
        "limits": {row: list(bounds) for row, bounds in limits.items()},
        "crossings": [{**{key: corner[key] for key in ("name", "process", "vdd", "temp")},
                       "passive": corner["name"].split("_")[1], "figures": figures[corner["name"]]}
                      for corner in corners],
        "worst": worst_by_row(figures, limits, order),
        "phase_over_budget": over,
        "least_margin": worst,
        "common_mode": common,
        "yield": yield_row,
    }


# THE CORNERS THAT BIND, IN CI
CORNER_KEYS = ("process", "vdd", "temp", "res", "cap", "hbt", "params")


def same_corner(one, other):
    """Whether two corners are the same crossing of the ranges, whatever their names."""
    return all(one.get(key) == other.get(key) for key in CORNER_KEYS)


def binding_corners(kit_name, root="."):
    """Each row's worst crossing from the results, less those that a locked corner already is,
    as [[corner]] entries for the project's configuration."""
    results = read_results(kit_name, root)
    locked = crossings.locked_limits(kit_name, root).get("corner", [])
    found = {corner["name"]: corner for corner in crossings.corners(kit_name, root)}
    lines, added = [], []
    for row, bench, figure in ROWS:
        corner = found[results["worst"][row]["crossing"]]
        if corner["name"] in added or any(same_corner(corner, other) for other in locked):
            continue
        added.append(corner["name"])
        rows = [other for other, entry in results["worst"].items() if entry["crossing"] == corner["name"]]
        lines += ["", f"# the worst crossing for {', '.join(rows)}",
                  "[[corner]]", *(f"{key} = {crossings.value(entry)}" for key, entry in corner.items())]
    return "\n".join(lines).lstrip("\n") + "\n" if lines else ""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tiles.logamp.studies.crossings_study")
    parser.add_argument("--kit", required=True, choices=KITS)
    parser.add_argument("--out", default="build/studies/crossings")
    parser.add_argument("--jobs", type=int, default=max(1, (os.cpu_count() or 2) // 2))
    parser.add_argument("--corners", action="store_true",
                        help="print the binding crossings from the results as [[corner]] entries, and run nothing")
    args = parser.parse_args(argv)
    try:
        if args.corners:
            print(binding_corners(args.kit), end="")
            return 0
        results = run(args.kit, args.out, args.jobs)
        path = RESULTS / f"{args.kit}.json"
        path.write_text(json.dumps(results, indent=1) + "\n")
        print(f"wrote {path}")
    except (StudyError, crossings.CrossingError) as error:
        print(f"crossings study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
