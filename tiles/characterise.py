import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from tiles.benches import CURRENT_PER_SQUARE, unit_volts
from tiles.kits import KitError, load
from tiles.primitives.draw import ParameterError, size_tag
from tiles.primitives.mirror import Mirror, mirror_netlist
from tiles.primitives.resarray import ResArray, resarray_netlist

SUPPLY = {"sky130": 1.8, "sg13g2": 1.2}
TEMPERATURE = 27
LAW_TOLERANCE = 0.30
MAX_JOBS = 3
RUN_TIMEOUT = 300            # seconds; a run that hangs past this fails

# Same length and current per square at both sizes, so the area law should hold. SKY130's nfet
# multiplies its threshold draw by (0.035*7/w + 0.965)*(0.001*56/(w*l) + 0.999), which would
# leave 1 and 4 um fingers 28 % off the law before any sampling error. At 2 and 8 um it is 14 %.
MIRROR_LENGTH = 0.5
MIRROR_WIDTHS = (2.0, 8.0)

# Two resistors of two units in series each, at one length, with about four times the area at the
# larger width. SG13G2's rppd also draws an absolute width error (smm_w, 0.01 um) that does not
# follow the area law, so narrow units read high: at 300 seeds the sigma ratio was 31 % over the
# law at 0.5 and 2 um, 22 % at 1 and 4 um and 15 % at 2 and 8 um.
RESISTOR_PAIR = ("2s", "2s")
RESISTOR_SIZES = {"sky130": ((0.35, 1.41), 10.0), "sg13g2": ((2.0, 8.0), 5.0)}

FIGURE_LINE = re.compile(r"^figure (\S+) =[ \t]*(.*)$", re.M)


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Bench:
    figure: str          # e.g. mirror_n.ratio_error_pct
    size: str            # e.g. w2
    area: float          # um² of one matched device
    subckts: tuple
    lines: tuple         # sources and instances, {n} for the bench's index
    expression: str      # the figure, in ngspice's control language

    @property
    def key(self):
        return f"{self.figure}@{self.size}"


@dataclass(frozen=True)
class Models:
    lines: tuple
    files: tuple         # copied into every run folder
    environment: dict


@dataclass(frozen=True)
class Spread:
    figure: str
    size: str
    area: float
    mean: float
    sigma: float


@dataclass(frozen=True)
class LawCheck:
    figure: str
    small: str
    large: str
    measured: float      # sigma of the small size over sigma of the large
    expected: float      # sqrt of the area ratio

    @property
    def deviation(self):
        return self.measured / self.expected - 1

    @property
    def agrees(self):
        return abs(self.deviation) <= LAW_TOLERANCE


# KIT MODELS
# Both kits draw their mismatch with agauss when the netlist is parsed, so the seed goes in the
# deck as .option seed. A deck with a mismatch section and no seed draws from the clock.

def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharacteriseError("PDK_ROOT is not set")
    return pathlib.Path(root)


def need(path):
    if not path.is_file():
        raise CharacteriseError(f"no kit file at {path}")
    return path


def sky130_models(kit, mismatch):
    library = need(pdk_root() / kit.pdk / "libs.tech/combined/sky130.lib.spice")
    section = "tt_mm" if mismatch else "tt"
    return Models((f".lib {library} {section}",), (), {})


def sg13g2_models(kit, mismatch):
    root = pdk_root()
    ngspice = root / kit.pdk / "libs.tech/ngspice"
    for name in ("models/cornerMOSlv.lib", "models/cornerRES.lib"):
        need(ngspice / name)
    suffix = "_mismatch" if mismatch else ""
    # The kit's .spiceinit loads the PSP and resistor models and puts their folder on the
    # source path, so it must sit beside the deck and the .lib lines name no folder.
    return Models((f".lib cornerMOSlv.lib mos_tt{suffix}", f".lib cornerRES.lib res_typ{suffix}"),
                  (need(ngspice / ".spiceinit"),), {"PDK": kit.pdk, "PDK_ROOT": str(root)})


MODELS = {"sky130": sky130_models, "sg13g2": sg13g2_models}


# BENCHES

def split_multipliers(netlist):
    """The subcircuit renamed with _split and every instance with m=N written as N instances,
    without their mult."""
    lines = []
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower() in (".subckt", ".ends"):
            words[1] += "_split"
            lines.append(" ".join(words))
            continue
        found = re.search(r"\s+m=(\S+)", line)
        if not found:
            lines.append(line)
            continue
        count = found.group(1)
        if not count.isdigit() or int(count) < 1:
            raise CharacteriseError(f"cannot split m={count} in '{line}'")
        line = re.sub(r"\s+mult=\S+", "", line[:found.start()] + line[found.end():])
        name, rest = line.split(None, 1)
        lines += [f"{name}_{copy} {rest}" for copy in range(int(count))]
    return "\n".join(lines) + "\n"


def mirror_bench(kit, spec, split=False):
    """Reference diode-connected at d0 and d1 held at d0's voltage, as in the ratio bench, with
    the signed error of d1 against the reference current."""
    netlist = mirror_netlist(kit, spec)
    name = spec.name
    figure = f"mirror_{spec.device[0]}"
    if split:
        netlist, name, figure = split_multipliers(netlist), f"{name}_split", f"{figure}_split"

    fingers = 2 * spec.ratios[0] * spec.rows
    reference = CURRENT_PER_SQUARE[spec.device] * fingers * spec.width / spec.length
    if spec.device == "nmos":
        rail, source = "0", f"Iref{{n}} vdd d0_{{n}} {reference:.6g}"
    else:
        rail, source = "vdd", f"Iref{{n}} d0_{{n}} 0 {reference:.6g}"
    lines = (f"* {name}: {reference * 1e6:.3g} uA a side",
             source,
             f"X{{n}} d0_{{n}} d1_{{n}} d0_{{n}} {rail} {rail} {name}",
             "Eheld{n} held{n} 0 d0_{n} 0 1",
             "Vout{n} held{n} d1_{n} 0")

    # an nmos output sinks current from its source, a pmos output drives it
    sign = "" if spec.device == "nmos" else "-"
    expression = f"({sign}i(Vout{{n}}) / {reference:.6g} - 1) * 100"
    return Bench(f"{figure}.ratio_error_pct", f"w{size_tag(spec.width)}",
                 fingers * spec.width * spec.length, (netlist,), lines, expression)


def mirror_benches(kit):
    # SKY130's models scale the draw by their own mult parameter, which m leaves at 1, so the
    # netlists set mult beside m there. The split copy of every mirror gives each finger its own
    # instance, which shows whether the netlist's m and mult scatter as separate fingers do.
    benches = []
    for device in ("nmos", "pmos"):
        for width in MIRROR_WIDTHS:
            spec = Mirror(device, width, MIRROR_LENGTH, (1, 1), rows=2)
            benches += [mirror_bench(kit, spec), mirror_bench(kit, spec, split=True)]
    return benches


def resistor_bench(kit, spec):
    """Each resistor of a pair driven from its own source, and the signed error of r1 against r0."""
    netlist = resarray_netlist(kit, spec)
    units = [units for units, _ in spec.connections()]
    if len(units) != 2 or units[0] != units[1]:
        raise CharacteriseError(f"{spec.name}: the pair needs two resistors of equal units")
    first, second = unit_volts(spec)
    lines = (f"X{{n}} r0a_{{n}} 0 r1a_{{n}} 0 0 {spec.name}",
             f"Vr0_{{n}} r0a_{{n}} 0 {first:g}",
             f"Vr1_{{n}} r1a_{{n}} 0 {second:g}")
    expression = f"(({second:g} / i(Vr1_{{n}})) / ({first:g} / i(Vr0_{{n}})) - 1) * 100"
    return Bench("resistor_pair.ratio_error_pct", f"w{size_tag(spec.width)}",
                 units[0] * spec.width * spec.length, (netlist,), lines, expression)


def resistor_benches(kit):
    widths, length = RESISTOR_SIZES[kit.name]
    return [resistor_bench(kit, ResArray(width, length, RESISTOR_PAIR)) for width in widths]


BENCHES = (mirror_benches, resistor_benches)


def all_benches(kit):
    benches = [bench for make in BENCHES for bench in make(kit)]
    keys = [bench.key for bench in benches]
    if len(set(keys)) != len(keys):
        raise CharacteriseError("two benches print the same figure")
    return benches


def deck(kit, benches, models, seed):
    lines = [f"characterise {kit.name}: {len(benches)} figures at tt {TEMPERATURE} C, seed {seed}",
             *models.lines]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".temp {TEMPERATURE}", f"Vdd vdd 0 {SUPPLY[kit.name]}"]
    written = set()
    for bench in benches:
        for subckt in bench.subckts:
            if subckt not in written:
                written.add(subckt)
                lines.append(subckt.rstrip("\n"))
    for index, bench in enumerate(benches):
        lines += [line.format(n=index) for line in bench.lines]

    lines += [".control", "op"]
    for index, bench in enumerate(benches):
        lines += [f"let value{index} = {bench.expression.format(n=index)}",
                  f"echo figure {bench.key} = $&value{index}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# RUNS

def run_folder(out, seed):
    return out / "runs" / f"seed{seed:03d}"


def run_sample(kit, benches, models, seed, folder):
    """One ngspice batch run in its own folder. Returns an error message, or None."""
    folder.mkdir(parents=True, exist_ok=True)
    for path in models.files:
        shutil.copy(path, folder)
    (folder / "run.sp").write_text(deck(kit, benches, models, seed))
    log = folder / "ngspice.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1", OMP_WAIT_POLICY="PASSIVE", **models.environment)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=RUN_TIMEOUT, env=environment)
    except subprocess.TimeoutExpired:
        return f"seed {seed}: ngspice ran past {RUN_TIMEOUT} s in {folder}"
    except OSError as error:
        return f"seed {seed}: ngspice did not start ({error})"
    log.write_text(result.stdout + result.stderr)
    if result.returncode:
        return f"seed {seed}: ngspice exited with {result.returncode}, see {log}"
    return None


def run_samples(kit, benches, models, seeds, out, jobs=MAX_JOBS):
    if not 1 <= jobs <= MAX_JOBS:
        raise CharacteriseError(f"jobs must be 1 to {MAX_JOBS}")
    shutil.rmtree(out / "runs", ignore_errors=True)
    with ThreadPoolExecutor(jobs) as pool:
        errors = list(pool.map(lambda seed: run_sample(kit, benches, models, seed, run_folder(out, seed)),
                               seeds))
    errors = [error for error in errors if error]
    if errors:
        raise CharacteriseError("\n".join(errors))


# PARSING

def parse_figures(text, keys):
    """The value of every figure in keys, from one run's output."""
    if not text.strip():
        raise CharacteriseError("the ngspice output is empty")
    for line in text.splitlines():
        if line.lstrip().lower().startswith("error"):
            raise CharacteriseError(f"ngspice reported: {line.strip()}")
    printed = {}
    for key, value in FIGURE_LINE.findall(text):
        if key in printed:
            raise CharacteriseError(f"figure {key} is printed twice")
        printed[key] = value.strip()
    missing = [key for key in keys if key not in printed]
    if missing:
        raise CharacteriseError(f"no figure {', '.join(missing)}")
    unknown = sorted(set(printed) - set(keys))
    if unknown:
        raise CharacteriseError(f"unexpected figure {', '.join(unknown)}")

    values = {}
    for key in keys:
        try:
            value = float(printed[key])
        except ValueError:
            raise CharacteriseError(f"figure {key} reads '{printed[key]}', not a number") from None
        if not math.isfinite(value):
            raise CharacteriseError(f"figure {key} reads {printed[key]}")
        values[key] = value
    return values


def read_log(path, keys):
    if not path.is_file():
        raise CharacteriseError(f"no ngspice output at {path}")
    try:
        return parse_figures(path.read_text(), keys)
    except UnicodeDecodeError:
        raise CharacteriseError(f"{path} is not text") from None
    except CharacteriseError as error:
        raise CharacteriseError(f"{path}: {error}") from None


def read_samples(out, seeds, keys):
    """Figures of every run, one row a seed."""
    return {seed: read_log(run_folder(out, seed) / "ngspice.log", keys) for seed in seeds}


# STATISTICS

def spread(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise CharacteriseError(f"a spread needs at least two samples, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise CharacteriseError("a sample is not a finite number")
    return float(values.mean()), float(values.std(ddof=1))


def spreads(benches, samples):
    found = []
    for bench in benches:
        mean, sigma = spread([figures[bench.key] for figures in samples.values()])
        found.append(Spread(bench.figure, bench.size, bench.area, mean, sigma))
    return found


def area_law(first, second):
    """Sigma ratio of two sizes of one figure against sqrt of their area ratio. Either order."""
    if first.figure != second.figure:
        raise CharacteriseError(f"cannot compare {first.figure} with {second.figure}")
    small, large = sorted((first, second), key=lambda size: size.area)
    if not small.area < large.area:
        raise CharacteriseError(f"{first.figure}: both sizes have {small.area:g} um²")
    for size in (small, large):
        if not size.sigma > 0:
            raise CharacteriseError(f"{size.figure} at {size.size} has no spread, so mismatch is off")
    return LawCheck(small.figure, small.size, large.size, small.sigma / large.sigma,
                    math.sqrt(large.area / small.area))


def law_checks(found):
    figures = {}
    for size in found:
        figures.setdefault(size.figure, []).append(size)
    checks = []
    for figure, sizes in figures.items():
        if len(sizes) != 2:
            raise CharacteriseError(f"{figure} has {len(sizes)} sizes, the area law takes two")
        checks.append(area_law(*sizes))
    return checks


def worst(checks):
    if not checks:
        raise CharacteriseError("no area-law check")
    return max(checks, key=lambda check: abs(check.deviation))


# REPORT

def table(kit, seeds, mismatch, found, checks):
    state = "mismatch" if mismatch else "no mismatch"
    lines = [f"{kit.name} tt {TEMPERATURE} C, {state}, {len(seeds)} samples (seeds {seeds[0]} to {seeds[-1]})",
             "",
             f"{'figure':34} {'size':5} {'area um2':>9} {'mean':>9} {'sigma':>9}"]
    for size in found:
        lines.append(f"{size.figure:34} {size.size:5} {size.area:9.3f} {size.mean:9.4f} {size.sigma:9.4f}")
    if checks:
        lines += ["",
                  f"{'figure':34} {'sizes':11} {'sigma ratio':>11} {'area law':>9} {'off by':>8}  within 30 %"]
    for check in checks:
        sizes = f"{check.small}/{check.large}"
        lines.append(f"{check.figure:34} {sizes:11} {check.measured:11.3f} {check.expected:9.3f} "
                     f"{check.deviation * 100:+7.1f}%  {'yes' if check.agrees else 'NO'}")
    return "\n".join(lines) + "\n"


def write_samples(path, benches, samples):
    keys = [bench.key for bench in benches]
    rows = [",".join(["seed", *keys])]
    rows += [",".join([str(seed), *(f"{figures[key]:.9g}" for key in keys)]) for seed, figures in samples.items()]
    path.write_text("\n".join(rows) + "\n")


def characterise(kit, samples, out, mismatch=True, jobs=MAX_JOBS):
    """Runs every bench once per seed 1..samples, writes samples.csv, and returns the table,
    the spreads and the area-law checks."""
    if samples < 2:
        raise CharacteriseError("at least two samples are needed for a sigma")
    models = MODELS[kit.name](kit, mismatch)
    benches = all_benches(kit)
    seeds = list(range(1, samples + 1))
    run_samples(kit, benches, models, seeds, out, jobs)
    figures = read_samples(out, seeds, [bench.key for bench in benches])
    write_samples(out / "samples.csv", benches, figures)
    found = spreads(benches, figures)
    checks = law_checks(found) if mismatch else []
    return table(kit, seeds, mismatch, found, checks), found, checks


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tiles.characterise")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--out", default=None, help="default build/characterise/<kit>")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"ngspice runs at once, at most {MAX_JOBS}")
    parser.add_argument("--no-mismatch", action="store_true", help="the kit's plain tt sections")
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        kit = load(args.kit)
        out = pathlib.Path(args.out or f"build/characterise/{kit.name}")
        out.mkdir(parents=True, exist_ok=True)
        text, _, checks = characterise(kit, args.samples, out, not args.no_mismatch, args.jobs)
    except (KitError, ParameterError, CharacteriseError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 2

    text += f"\n{args.samples} runs in {time.monotonic() - start:.0f} s\n"
    (out / "table.txt").write_text(text)
    print(text, end="")
    if checks and not all(check.agrees for check in checks):
        check = worst(checks)
        print(f"characterise: area law missed, worst {check.figure} {check.deviation * 100:+.1f}%",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
