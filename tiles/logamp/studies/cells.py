import argparse
import json
import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

from tiles.checks import elements
from tiles.kits import KitError, load
from tiles.logamp import allowance, circuit, decks
from tiles.logamp.studies import crossings, crossings_study
from tiles.primitives.diffpair import diffpair, diffpair_netlist
from tiles.primitives.draw import ParameterError
from tiles.primitives.mirror import mirror, mirror_netlist
from tiles.primitives.resarray import resarray, resarray_netlist

DRAWN = {"diffpair": (diffpair, diffpair_netlist), "mirror": (mirror, mirror_netlist),
         "resarray": (resarray, resarray_netlist)}
BENCH_CELLS = ("logamp", "logamp_bench")
RESULTS = pathlib.Path("doc/studies/cells")
OUTPUTS = (str(RESULTS), "sizing/allowance_*.toml")
KITS = ("sky130", "sg13g2")
NODE_V = 1e-6                    # largest node difference between the two operating points
SUPPLY = 1e-6                    # largest supply-current difference, as a share
BUDGET_S = 40.0                  # the extracted core bench, one run on one core
TIMED = ("core", "ac", "tran")
CIRCUIT_END = ".control"
PROBE = "Iadm"
HOLD = "Chold"
HOLD_F = 1e-6                    # 1.6 mOhm at 100 MHz, against node conductances of a few mS
SUPPLIES = ("vdd", "vss")
# the inputs whose hashes the results record; {kit} is the kit's name
INPUTS = ("sizing/{kit}.toml",
          "build/{kit}/spice/logamp.spice",
          "build/{kit}/spice/logamp_bench.spice",
          "benches/core.sp",
          "benches/ac.sp",
          "benches/tran.sp",
          "tiles/measure.py",
          "tiles/logamp/post.py",
          "signoff/logamp_{kit}.toml",
          "signoff/logamp_{kit}.limits.toml",
          "tiles/kits/{kit}.py",
          *(f"tiles/primitives/{name}.py" for name in ("devices", "diffpair", "draw", "guardring", "mirror",
                                                        "placement", "resarray", "routing")))


class CellError(Exception):
    pass


# THE CELLS
def distinct(instances):
    """{cell name: its first instance} over the amplifier's instances, in netlist order."""
    cells = {}
    for instance in instances:
        if instance.kind not in DRAWN:
            raise CellError(f"X{instance.name} is a {instance.kind}, which no generator draws")
        cells.setdefault(instance.spec.name, instance)
    return cells


def draw(kit, cells, folder):
    """Each cell's layout and schematic, drawn by the project's generators, into folder/gds and
    folder/spice."""
    for sub in ("gds", "spice"):
        (folder / sub).mkdir(parents=True, exist_ok=True)
    for name, instance in cells.items():
        drawing, netlister = DRAWN[instance.kind]
        try:
            layout, _ = drawing(kit, instance.spec)
        except ParameterError as error:
            raise CellError(f"X{instance.name} ({name}): {error}") from None
        layout.write(str(folder / "gds" / f"{name}.gds"))
        (folder / "spice" / f"{name}.spice").write_text(netlister(kit, instance.spec))


def extraction_configuration(kit_name, names, folder, root="."):
    """A configuration of the drawn cells alone, with the kind and kit of the amplifier's locked
    limits and signoff's default extraction, capacitance only."""
    limits = crossings.locked_limits(kit_name, root)
    folder = pathlib.Path(folder).resolve()
    cells = ", ".join(f'"{name}"' for name in names)
    return "\n".join([
        f"# scratch configuration written by tiles.logamp.studies.cells for {kit_name}; it includes nothing locked",
        f'kind = "{limits["kind"]}"', f'kit = "{limits["kit"]}"', f'name = "cells_{kit_name}"', "",
        "[library]", f"cells = [{cells}]", f'layout = "{folder}/gds/{{cell}}.gds"',
        f'schematic = "{folder}/spice/{{cell}}.spice"', ""])


def extract(kit_name, names, folder, jobs, root="."):
    """signoff's extraction of every drawn cell: {cell name: extracted netlist}."""
    config = folder / f"cells_{kit_name}.toml"
    config.write_text(extraction_configuration(kit_name, names, folder, root))
    command = ["signoff", "extract", str(config.resolve()), "--to", str((folder / "extracted").resolve()),
               "--out", str((folder / "log").resolve()), "-j", str(jobs)]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    (folder / "extract.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CellError(f"signoff extract exited with {result.returncode}; see {folder / 'extract.out'}")
    return extractions(folder / "extracted", names)


def extractions(folder, names):
    found = {}
    for name in names:
        path = pathlib.Path(folder) / f"{name}.spice"
        if not path.is_file():
            raise CellError(f"no extraction of {name} in {folder}")
        found[name] = path.read_text()
    return found


# THE ASSEMBLED NETLIST
def subcircuits(text, what):
    """{name: (ports, body lines)} of every subcircuit of a netlist, comments left out. Every
    line must be inside a subcircuit, and every subcircuit must have ports."""
    try:
        found = elements.subcircuits(text, strict=True)
    except elements.NetlistError as error:
        raise CellError(f"{what}: {error}") from None
    empty = [name for name, (ports, _) in found.items() if not ports]
    if empty:
        raise CellError(f"{what}: {empty[0]} has no ports")
    return {name: (tuple(ports), [line for _, line in body]) for name, (ports, body) in found.items()}


def checked_cell(name, ports, text):
    """The body of a cell's extraction, which must hold that one cell with the schematic's ports,
    and only devices and capacitors."""
    found = subcircuits(text, f"the extraction of {name}")
    if list(found) != [name]:
        raise CellError(f"the extraction of {name} holds {', '.join(found) or 'no subcircuit'}")
    extracted_ports, body = found[name]
    if extracted_ports != ports:
        raise CellError(f"{name}: the extraction's ports ({' '.join(extracted_ports)}) are not the "
                        f"schematic's ({' '.join(ports)})")
    for line in body:
        words = line.split()
        if words[0][0].upper() not in "XCR" or len(words) < 3:
            raise CellError(f"{name}: unreadable line in the extraction: '{line.strip()}'")
        if words[0][0].upper() in "CR" and (len(words) != 4 or spice_value(words[3]) is None):
            raise CellError(f"{name}: unreadable capacitor or resistor in the extraction: '{line.strip()}'")
    if not any(line.split()[0][0].upper() == "X" for line in body):
        raise CellError(f"{name}: the extraction holds no device")
    return body


# Magic ties the substrate under a well to ground through 1 mOhm ("1m")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_value(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnumkgt])?", text.lower())
    try:
        value = float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0) if match else None
    except ValueError:
        return None
    return value if value is not None and math.isfinite(value) and value >= 0 else None


def assemble(schematic, extracted, top=circuit.NAME):
    """The schematic with every cell's subcircuit replaced by its extraction; the top subcircuit
    and so every net between cells stay as they are."""
    cells = subcircuits(schematic, "the schematic")
    if top not in cells:
        raise CellError(f"the schematic holds no subcircuit {top}")
    lines = [f"* {top}: each cell its extraction by signoff extract, written by tiles.logamp.studies.cells"]
    for name, (ports, body) in cells.items():
        if name == top:
            continue
        if name not in extracted:
            raise CellError(f"no extraction of {name}")
        lines += [f".subckt {name} {' '.join(ports)}", *checked_cell(name, ports, extracted[name]), f".ends {name}"]
    ports, body = cells[top]
    lines += [f".subckt {top} {' '.join(ports)}", *body, f".ends {top}"]
    return "\n".join(lines) + "\n"


def instances(netlist, top=circuit.NAME):
    """[(name, nets, cell)] of the top subcircuit, in order."""
    cells = subcircuits(netlist, "the netlist")
    if top not in cells:
        raise CellError(f"the netlist holds no subcircuit {top}")
    found = []
    for line in cells[top][1]:
        words = line.split()
        if words[0][0].upper() == "X":
            found.append((words[0], tuple(words[1:-1]), words[-1]))
    return found


def same_instances(schematic, copy, top=circuit.NAME):
    """Fails unless the copy holds every instance of the schematic once, on the same nets in
    the same order, and calls the same cells with the same ports."""
    ours, theirs = instances(schematic, top), instances(copy, top)
    names = [name for name, _, _ in theirs]
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise CellError(f"the copy holds {', '.join(doubled)} more than once")
    if sorted(ours) != sorted(theirs):
        missing = [name for name, nets, cell in ours if (name, nets, cell) not in theirs]
        extra = [name for name, nets, cell in theirs if (name, nets, cell) not in ours]
        raise CellError(f"the copy differs from the schematic at {', '.join(missing + extra)}")
    schematic_cells, copy_cells = subcircuits(schematic, "the schematic"), subcircuits(copy, "the copy")
    for _, _, cell in ours:
        if cell not in schematic_cells:
            raise CellError(f"the schematic calls {cell} and holds no such subcircuit")
        if cell not in copy_cells or copy_cells[cell][0] != schematic_cells[cell][0]:
            raise CellError(f"the copy's {cell} has not the schematic's ports")
    return len(ours)


def write_view(folder, netlist, netlists):
    """A folder of the amplifier's netlist and the bench values, as the benches include them."""
    (folder / "spice").mkdir(parents=True, exist_ok=True)
    (folder / "spice" / "logamp.spice").write_text(netlist)
    shutil.copy(pathlib.Path(netlists) / "spice" / "logamp_bench.spice", folder / "spice" / "logamp_bench.spice")
    return folder


def device_counts(netlist):
    """(devices, capacitors) once every cell of the top subcircuit is flattened."""
    cells = subcircuits(netlist, "the netlist")

    def count(cell):
        devices = capacitors = 0
        for line in cells[cell][1]:
            words = line.split()
            if words[0][0].upper() == "C":
                capacitors += 1
            elif words[-1] in cells:
                inner = count(words[-1])
                devices, capacitors = devices + inner[0], capacitors + inner[1]
            elif "=" in line and words[0][0].upper() == "X":
                multiplier = re.search(r" m=(\d+)", line)
                devices += int(multiplier.group(1)) if multiplier else 1
        return devices, capacitors
    return count(circuit.NAME)


# OPERATING POINT
def op_deck(bench):
    """The AC bench's circuit at zero input with an operating point written as ASCII raw data."""
    if CIRCUIT_END not in bench:
        raise CellError("the AC bench has no control section")
    circuit_part = bench[:bench.index(CIRCUIT_END)]
    return circuit_part + "\n".join([CIRCUIT_END, "op", "set filetype = ascii", "write op.raw", ".endc", ".end", ""])


def read_raw(path):
    """({node: V}, {branch: A}) of a one-point ASCII raw file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CellError(f"no {path}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise CellError(f"{path} is not an ASCII raw file") from None
    names = [line.split()[1:3] for line in lines[names_at:names_at + count] if len(line.split()) == 3]
    words = " ".join(lines[values_at:]).split()
    if len(names) != count or len(words) != count + 1:
        raise CellError(f"{path}: {count} vectors named, {len(names)} read, {len(words) - 1} values")
    try:
        values = [float(word) for word in words[1:]]
    except ValueError:
        raise CellError(f"{path}: unreadable value") from None
    if not all(math.isfinite(value) for value in values):
        raise CellError(f"{path}: a value is not finite")
    nodes = {name: value for (name, kind), value in zip(names, values) if kind == "voltage"}
    branches = {name: value for (name, kind), value in zip(names, values) if kind == "current"}
    if not nodes or not branches:
        raise CellError(f"{path}: no node voltages or no branch currents")
    return nodes, branches


def between_cells(nodes):
    """The bench's nets and the amplifier's own nets, which both views share; nets inside a
    cell are named differently by the extraction."""
    return {name: value for name, value in nodes.items() if re.fullmatch(r"v\((xdut\.)?[^.()]+\)", name)}


def compare(schematic, copy):
    """(largest node difference in V, its node, supply-current difference as a share) between
    two read_raw results, over the nets between cells."""
    (nodes, branches), (copy_nodes, copy_branches) = schematic, copy
    shared = between_cells(nodes)
    missing = sorted(name for name in shared if name not in copy_nodes)
    if missing:
        raise CellError(f"the copy has no node {', '.join(missing[:5])}")
    if not shared:
        raise CellError("the schematic's operating point holds no net between cells")
    worst = max(shared, key=lambda name: abs(copy_nodes[name] - nodes[name]))
    supply = next((name for name in branches if name.lower() == "i(vsup)"), None)
    if supply is None or supply not in copy_branches or branches[supply] == 0:
        raise CellError("no supply current i(vsup) in both operating points")
    share = copy_branches[supply] / branches[supply] - 1
    return abs(copy_nodes[worst] - nodes[worst]), worst, share


def check_point(difference, node, share):
    if difference > NODE_V:
        raise CellError(f"node {node} moved {difference * 1e6:.3f} uV, over {NODE_V * 1e6:g} uV")
    if abs(share) > SUPPLY:
        raise CellError(f"the supply current moved {share:.2e}, over {SUPPLY:g}")


def run_at_tt(kit, netlists, bench, folder, root="."):
    """A bench on the netlists in netlists/spice at the locked tt corner, as signoff composes it.
    Returns ngspice's output and the run's time in s."""
    locked = crossings.locked_tt(kit.name, root)
    text = decks.bench_deck(kit, bench, netlists, locked.vdd, locked.parameters, cells=BENCH_CELLS)
    started = time.monotonic()
    output = decks.ngspice(kit, text, folder)
    return output, time.monotonic() - started


def same_operating_point(kit, views, out, benches):
    """The schematic's and the copy's operating points at tt and zero input; fails when they
    differ. views: {name: netlists folder}, the schematic first."""
    bench = op_deck((benches / "ac.sp").read_text())
    points = []
    for view, folder in views.items():
        run_at_tt(kit, folder, bench, out / view)
        points.append(read_raw(out / view / "op.raw"))
    found = compare(*points)
    check_point(*found)
    return found


# IN-CELL CAPACITANCE
def bench_nets(bench):
    """{port of the amplifier: the bench's net on it}, from the bench's Xdut line."""
    line = next((line for line in bench.splitlines() if line.split()[:1] == ["Xdut"]), None)
    if line is None:
        raise CellError("the bench has no Xdut line")
    nets = line.split()[1:-1]
    if len(nets) != len(circuit.PORTS):
        raise CellError(f"the bench's Xdut line names {len(nets)} nets for {len(circuit.PORTS)} ports")
    return dict(zip(circuit.PORTS, nets))


def admittance_deck(bench, nodes, frequency):
    """The AC bench's circuit at zero input with one AC run a node, printing 'adm NODE C G': the
    node's own admittance (the diagonal of the admittance matrix) as capacitance in F and
    conductance in S at the frequency. Every other net of the amplifier is held at AC ground by
    its hold capacitor, which leaves the operating point as it is, and a unit current goes into
    the node alone. The sources and capacitors are in the copy's top subcircuit (with_probes)."""
    if CIRCUIT_END not in bench:
        raise CellError("the AC bench has no control section")
    ports = bench_nets(bench)
    circuit_part = bench[:bench.index(CIRCUIT_END)]
    lines = [circuit_part.rstrip("\n"), CIRCUIT_END]

    # the bench's own AC sources (its differential input) stay quiet
    lines += [f"alter {source.lower()} acmag = 0" for source in ac_sources(circuit_part)]
    for index, node in enumerate(nodes):
        probe = f"i.xdut.{PROBE.lower()}{index}"
        hold = f"c.xdut.{HOLD.lower()}{index}"
        voltage = f"v({ports[node]})" if node in ports else f"v(xdut.{node})"
        lines += [f"alter {hold} capacitance = 0",
                  f"alter {probe} acmag = 1",
                  f"ac lin 1 {frequency:g} {frequency:g}",
                  f"let admittance = 1 / {voltage}",
                  "let capacitance = imag(admittance) / (2 * pi * frequency)",
                  "let conductance = real(admittance)",
                  f"echo adm {node} $&capacitance $&conductance",
                  f"alter {probe} acmag = 0",
                  f"alter {hold} capacitance = {HOLD_F:g}"]
    return "\n".join(lines + [".endc", ".end", ""])


def ac_sources(circuit_part):
    """Names of the independent sources that carry an AC magnitude."""
    found = []
    for line in circuit_part.splitlines():
        words = line.split()
        if words and words[0][0].upper() in "VI" and any(word.lower() == "ac" for word in words[3:]):
            found.append(words[0])
    return found


def with_probes(netlist, nodes):
    """The netlist with a current source of no current on each node, and a hold capacitor on
    each node and on every other net of the top subcircuit but the supplies, for
    admittance_deck."""
    nets = allowance.top_nets(netlist)
    unknown = [node for node in nodes if node not in nets]
    if unknown:
        raise CellError(f"{circuit.NAME} has no net {', '.join(unknown)}")
    held = [*nodes, *sorted(net for net in nets if net not in nodes and net not in SUPPLIES)]
    lines = [f"{PROBE}{index} 0 {node} dc 0 ac 0" for index, node in enumerate(nodes)]
    lines += [f"{HOLD}{index} {net} 0 {HOLD_F:g}" for index, net in enumerate(held)]
    return allowance.inside(netlist, lines)


def read_admittances(text, nodes):
    """{node: F} from admittance_deck's lines; every node once."""
    found = {}
    for node, capacitance, _ in re.findall(r"^adm (\S+) (\S+) (\S+)$", text, re.M):
        if node in found:
            raise CellError(f"node {node} printed twice")
        value = crossings_study._number(capacitance)
        if value is None:
            raise CellError(f"unreadable admittance of {node}: {capacitance}")
        found[node] = value
    missing = [node for node in nodes if node not in found]
    extra = [node for node in found if node not in nodes]
    if missing or extra:
        raise CellError(f"admittance lines: {'no node ' + ', '.join(missing) if missing else ''}"
                        f"{'; ' if missing and extra else ''}{'unasked node ' + ', '.join(extra) if extra else ''}")
    return found


def class_figures(added, classes):
    """{class: (node, F)}: the node of each class to which the extracted cells add most."""
    found = {}
    for name, nodes in classes.items():
        missing = [node for node in nodes if node not in added]
        if missing or not nodes:
            raise CellError(f"class {name}: no figure for {', '.join(missing) or 'any node'}")
        node = max(nodes, key=lambda item: added[item])
        found[name] = (node, added[node])
    return found


def in_cell_allowances(figures):
    """{class: Allowance} from each class's largest added capacitance. A class to which the
    extracted cells add nothing gets no in-cell share: SG13G2's schematic devices carry the
    model's own pre-layout overlap (pre_layout=1), which the extracted devices leave out, and
    the copy never takes capacitance away."""
    return {name: allowance.Allowance(round(max(figures[name][1], 0.0), 2), allowance.ROUTING_FF[name])
            for name in allowance.CLASSES}


def in_cell(kit, views, classes, out, benches, root="."):
    """Each node's capacitance in both views at tt and f_phase, and what the copy adds."""
    bench = (benches / "ac.sp").read_text()
    locked = crossings.locked_tt(kit.name, root)
    nodes = [node for names in classes.values() for node in names]
    deck = admittance_deck(bench, nodes, locked.parameters["f_phase"])
    measured = {}
    for view, folder in views.items():
        probed = write_view(out / view / "netlists", with_probes((folder / "spice" / "logamp.spice").read_text(),
                                                                 nodes), folder)
        output, _ = run_at_tt(kit, probed, deck, out / view / "run", root)
        measured[view] = read_admittances(output, nodes)
    schematic, copy = measured.values()
    return {node: {"schematic_ff": schematic[node] * 1e15, "extracted_ff": copy[node] * 1e15,
                   "added_ff": (copy[node] - schematic[node]) * 1e15} for node in nodes}


# RUNS THROUGH SIGNOFF
def corners(kit_name, root="."):
    """Every locked corner and each binding crossing of the project's configuration."""
    found = [*crossings.locked_limits(kit_name, root).get("corner", []),
             *crossings.project(kit_name, root).get("corner", [])]
    names = [corner.get("name") for corner in found]
    if not found or len(set(names)) != len(names) or None in names:
        raise CellError(f"the corners on {kit_name} are not each named once: {names}")
    return found


def configuration(kit_name, name, netlists, chosen, benches=crossings_study.FIGURES, root="."):
    """A scratch configuration that includes nothing locked: the project's library with its
    schematic taken from netlists/spice, its spice include and the named benches, at the chosen
    corners and with no row."""
    config = crossings.project(kit_name, root)
    limits = crossings.locked_limits(kit_name, root)
    found = [bench for bench in config.get("bench", []) if bench.get("name") in benches]
    if sorted(bench["name"] for bench in found) != sorted(benches):
        raise CellError(f"signoff/logamp_{kit_name}.toml: expected one bench each of {', '.join(benches)}")
    library = dict(config["library"])
    library["schematic"] = f"{pathlib.Path(netlists).resolve()}/spice/{{cell}}.spice"
    lines = [f"# scratch configuration written by tiles.logamp.studies.cells for {kit_name}; "
             "it includes nothing locked",
             f'kind = "{limits["kind"]}"', f'kit = "{limits["kit"]}"', f'name = "{name}"',
             "", "[library]", *(f"{key} = {crossings.value(entry)}" for key, entry in library.items())]
    for bench in found:
        lines += ["", "[[bench]]", *(f"{key} = {crossings.value(entry)}" for key, entry in bench.items())]
    lines += ["", "[spice]", *(f"{key} = {crossings.value(entry)}" for key, entry in config["spice"].items())]
    for corner in chosen:
        lines += ["", "[[corner]]", *(f"{key} = {crossings.value(entry)}" for key, entry in corner.items())]
    return "\n".join(lines) + "\n"


def figures_of(printout, names, benches, code, log):
    """Each corner's figures of the benches that ran, from signoff sim's printout; fails on a
    run without its figures, then on an exit code that the printout does not explain."""
    figures, failures = crossings_study.read_printout(printout, names)
    failures = {key: reason for key, reason in failures.items() if key[0] in benches}
    if failures:
        listed = "; ".join(f"{bench} at {name}: {reason}" for (bench, name), reason in sorted(failures.items()))
        raise CellError(f"{len(failures)} runs gave no figures: {listed}")
    if code != 0:
        raise CellError(f"signoff sim exited with {code}; see {log}")
    return figures


def simulate(kit_name, view, netlists, benches, out, jobs, root=".", chosen=None):
    """The benches on one view at the chosen corners, by default every locked corner and binding
    crossing: {corner: figures}. The runs' folders are out/view/spec/BENCH/CORNER."""
    chosen = chosen or corners(kit_name, root)
    names = [corner["name"] for corner in chosen]
    out.mkdir(parents=True, exist_ok=True)
    config = out / f"{view}.toml"
    config.write_text(configuration(kit_name, f"cells_{kit_name}_{view}", netlists, chosen, benches, root))
    printout, code = crossings_study.sim(config.resolve(), benches, (out / view).resolve(), jobs, out / f"{view}.out")
    return figures_of(printout, names, benches, code, out / f"{view}.out")


# COST
def processor_seconds():
    """User and system time of every child process that has ended so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def bench_times(kit, views, out, benches, root="."):
    """{bench: {view: {"cpu": s, "wall": s}}}: one run of each timed bench at tt on one core, the
    views in turn. The processor time is the figure, because a run's wall time on a shared
    machine counts the time that other runs held its core."""
    before = os.sched_getaffinity(0)
    os.sched_setaffinity(0, {min(before)})
    try:
        times = {}
        for bench in TIMED:
            deck = (benches / f"{bench}.sp").read_text()
            times[bench] = {}
            for view, folder in views.items():
                start = processor_seconds()
                _, wall = run_at_tt(kit, folder, deck, out / bench / view, root)
                times[bench][view] = {"cpu": processor_seconds() - start, "wall": wall}
    finally:
        os.sched_setaffinity(0, before)
    return times


# INPUTS AND RESULTS
def inputs(kit_name, root="."):
    """sha256 of every input that sets the study's figures."""
    return crossings_study.hashes(INPUTS, kit_name, root, CellError)


def results_path(kit_name, root="."):
    return pathlib.Path(root) / RESULTS / f"{kit_name}.json"


def stale(kit_name, root="."):
    """Inputs whose hash no longer matches the one that the results record."""
    recorded = read_results(kit_name, root).get("inputs")
    if not isinstance(recorded, dict) or not recorded:
        raise CellError(f"the results on {kit_name} record no inputs")
    now = inputs(kit_name, root)
    return sorted(path for path in set(recorded) | set(now) if recorded.get(path) != now.get(path))


def read_results(kit_name, root="."):
    path = results_path(kit_name, root)
    if not path.is_file():
        raise CellError(f"no results {path}: run make -C doc/studies/cells KIT={kit_name}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CellError(f"{path}: {error}") from None


def worst_corner(kit_name, view, figure, root="."):
    """The corner of a view's least bandwidth (bw_mhz) or largest phase spread
    (phase_mismatch_deg), from the results."""
    figures = read_results(kit_name, root).get("figures", {}).get(view)
    if not isinstance(figures, dict) or not figures:
        raise CellError(f"the results on {kit_name} hold no figures of the {view}")
    pick = {"bw_mhz": min, "phase_mismatch_deg": max}.get(figure)
    if pick is None or not all(isinstance(entry, dict) and _number(entry.get(figure)) for entry in figures.values()):
        raise CellError(f"the results on {kit_name} do not give {figure} as a number at every corner")
    return pick(figures, key=lambda name: figures[name][figure])


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


# THE STUDY
def study(kit, out, jobs, root=".", benches=pathlib.Path("benches")):
    out = pathlib.Path(out) / kit.name
    out.mkdir(parents=True, exist_ok=True)
    before = inputs(kit.name, root)
    made = crossings_study.commit(root, OUTPUTS)
    netlists = pathlib.Path(root) / "build" / kit.name
    schematic = (netlists / "spice" / "logamp.spice").read_text()
    sizing = circuit.Sizing.load(kit.name)
    instances_found = circuit.logamp(sizing)

    # cells, drawn and extracted
    cells = distinct(instances_found)
    draw(kit, cells, out / "cells")
    extracted = extract(kit.name, list(cells), out / "cells", jobs, root)
    copy_text = assemble(schematic, extracted)
    count = same_instances(schematic, copy_text)
    copy = write_view(out / "extracted", copy_text, netlists)
    views = {"schematic": netlists, "extracted": copy}
    counts = {view: device_counts((folder / "spice" / "logamp.spice").read_text()) for view, folder in views.items()}
    print(f"{kit.name}: {len(cells)} cells extracted, {count} instances; devices and capacitors "
          f"{counts['schematic']} in the schematic, {counts['extracted']} in the copy", flush=True)

    # operating point
    difference, node, share = same_operating_point(kit, views, out / "op", benches)
    print(f"{kit.name}: operating point at tt and zero input, largest node difference {difference * 1e6:.4f} uV "
          f"({node}), supply current {share:+.1e}", flush=True)

    # in-cell capacitance and the allowances
    classes = allowance.node_classes(instances_found)
    nodes = in_cell(kit, views, classes, out / "admittance", benches, root)
    figures = class_figures({node: entry["added_ff"] for node, entry in nodes.items()}, classes)
    allowances = in_cell_allowances(figures)
    command = f"python3 -m tiles.logamp.studies.cells --kit {kit.name} (make -C doc/studies/cells KIT={kit.name})"
    target = pathlib.Path(root) / allowance.path_of(kit.name)
    target.write_text(allowance.text(allowances, command))
    allowance.load(target)
    for name, (node, value) in figures.items():
        print(f"{kit.name}: {name} in-cell {value:.1f} fF ({node}), allowance {allowances[name].total_ff:.1f} fF",
              flush=True)
    allowed = write_view(out / "allowance", allowance.evaluation_copy(schematic, allowances, classes), netlists)

    # benches at every locked corner and binding crossing
    runs = {}
    for view, folder, benches_run in (("schematic", netlists, ("core", "ac")), ("extracted", copy, ("core", "ac")),
                                      ("allowance", allowed, ("ac",))):
        runs[view] = simulate(kit.name, view, folder, benches_run, out / "runs", jobs, root)
        print(f"{kit.name}: {view} ran at {len(runs[view])} corners", flush=True)

    # cost
    times = bench_times(kit, views, out / "times", benches, root)
    for bench, entry in times.items():
        print(f"{kit.name}: {bench} bench at tt on one core, processor time {entry['schematic']['cpu']:.1f} s on the "
              f"schematic, {entry['extracted']['cpu']:.1f} s on the extracted cells (wall "
              f"{entry['schematic']['wall']:.1f} and {entry['extracted']['wall']:.1f} s)", flush=True)

    if inputs(kit.name, root) != before:
        raise CellError("an input changed while the study ran")
    return {
        "generated_by": f"{command}; do not edit",
        "kit": kit.name,
        "commit": made,
        "inputs": before,
        "cells": {name: {"instance": f"X{instance.name}", "kind": instance.kind} for name, instance in cells.items()},
        "devices": {view: {"devices": entry[0], "capacitors": entry[1]} for view, entry in counts.items()},
        "operating_point": {"largest_node_uv": difference * 1e6, "node": node, "supply_share": share,
                            "node_limit_uv": NODE_V * 1e6, "supply_limit": SUPPLY},
        "f_phase_hz": crossings.locked_tt(kit.name, root).parameters["f_phase"],
        "nodes": nodes,
        "classes": {name: {"nodes": classes[name], "node": figures[name][0], "in_cell_ff": figures[name][1],
                           "allowance_in_cell_ff": allowances[name].in_cell_ff,
                           "routing_ff": allowances[name].routing_ff} for name in allowance.CLASSES},
        "corners": [corner["name"] for corner in corners(kit.name, root)],
        "figures": runs,
        "times_s": times,
        "budget_s": BUDGET_S,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tiles.logamp.studies.cells")
    parser.add_argument("--kit", required=True, choices=KITS)
    parser.add_argument("--out", default="build/studies/cells")
    parser.add_argument("--jobs", type=int, default=max(1, (os.cpu_count() or 2) // 2))
    args = parser.parse_args(argv)
    try:
        kit = load(args.kit)
        results = study(kit, args.out, args.jobs)
        path = results_path(kit.name)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(results, indent=1) + "\n")
        print(f"wrote {path}")
    except (KitError, CellError, allowance.AllowanceError, circuit.SizingError, crossings.CrossingError,
            crossings_study.StudyError, decks.StudyError) as error:
        print(f"cells: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
