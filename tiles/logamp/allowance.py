import math
import pathlib
import re
import tomllib
from typing import NamedTuple

from tiles.checks import elements
from tiles.logamp import circuit

# Node classes of the layout allowance, and the routing share of each in fF. The routing share is
# the wiring that the amplifier's own layout will add between cells (design review W1 to W3); nb
# runs across the block, and a 300 um met3 run is 26 to 70 fF (third review T3).
ROUTING_FF = {"outputs": 20.0, "inner": 10.0, "outer": 10.0, "tails": 10.0, "nb": 70.0}
CLASSES = tuple(ROUTING_FF)
FOLDER = pathlib.Path("sizing")
PROBE = "Callow"


class AllowanceError(ValueError):
    pass


def node_classes(instances):
    """{class: nets} of the amplifier: outputs, the first stages' outputs (inner), the paths'
    outputs (outer), the tails of the degenerated stages and the bias gate net nb."""
    nets = {net for instance in instances for net in instance.nets}
    paths = range(1, circuit.PATHS + 1)
    found = {"outputs": ["voutp", "voutn"],
             "inner": [f"a{path}{side}" for path in paths for side in "pn"],
             "outer": [f"p{path}{side}" for path in paths for side in "pn"],
             "tails": sorted(net for net in nets if re.fullmatch(r"ts[12]p\d[ab]", net)),
             "nb": ["nb"]}
    missing = [net for names in found.values() for net in names if net not in nets]
    if missing or not found["tails"]:
        raise AllowanceError(f"the amplifier has no net {', '.join(missing) or 'of a degenerated tail'}")
    return found


class Allowance(NamedTuple):
    in_cell_ff: float
    routing_ff: float

    @property
    def total_ff(self):
        return self.in_cell_ff + self.routing_ff


def path_of(kit_name, folder=FOLDER):
    return pathlib.Path(folder) / f"allowance_{kit_name}.toml"


def load(path):
    """{class: Allowance} from an allowance file; every class must be there with two numbers
    of at least zero."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise AllowanceError(f"no allowance file {path}")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise AllowanceError(f"{path}: {error}") from None
    unknown = sorted(set(table) - set(CLASSES))
    missing = [name for name in CLASSES if name not in table]
    if unknown or missing:
        raise AllowanceError(f"{path}: " + "; ".join(
            part for part in (missing and f"no class {', '.join(missing)}", unknown and f"unknown class {', '.join(unknown)}")
            if part))
    found = {}
    for name in CLASSES:
        entry = table[name]
        extra = sorted(set(entry) - set(Allowance._fields)) if isinstance(entry, dict) else []
        if extra:
            raise AllowanceError(f"{path}: {name} has unknown key {', '.join(extra)}")
        values = []
        for key in Allowance._fields:
            number = entry.get(key) if isinstance(entry, dict) else None
            if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
                raise AllowanceError(f"{path}: {name}.{key} is {number!r}, not a number")
            if number < 0:
                raise AllowanceError(f"{path}: {name}.{key} is {number:g} fF, below zero")
            values.append(float(number))
        found[name] = Allowance(*values)
    return found


def text(allowances, command):
    """The allowance file, its first line naming the command that wrote it."""
    lines = [f"# written by {command}; do not edit",
             "# fF added on every node of a class in the sizing's evaluation copy: the capacitance that the",
             "# extracted cells add over the schematic, and the routing between cells"]
    for name in CLASSES:
        entry = allowances[name]
        lines += ["", f"[{name}]", f"in_cell_ff = {entry.in_cell_ff:.2f}", f"routing_ff = {entry.routing_ff:.2f}"]
    return "\n".join(lines) + "\n"


# EVALUATION COPIES
def top_nets(netlist, top=circuit.NAME):
    """Every net of the top subcircuit: its ports and each instance's nets."""
    try:
        cells = elements.subcircuits(netlist)
    except elements.NetlistError as error:
        raise AllowanceError(f"the netlist holds no whole subcircuit {top}: {error}") from None
    if top not in cells:
        raise AllowanceError(f"the netlist holds no whole subcircuit {top}")
    ports, body = cells[top]
    nets = set(ports)
    for _, line in body:
        words = line.split()
        if words[0][0].upper() == "X":
            nets.update(word for word in words[1:-1] if "=" not in word)
        elif words[0][0].upper() in "RC":
            nets.update(words[1:3])
    return nets - {"0"}


def with_capacitors(netlist, farads, top=circuit.NAME):
    """The netlist with a capacitor to ground on each named net of the top subcircuit. The
    capacitors exist only in such copies, never in the block's netlist."""
    nets = top_nets(netlist, top)
    unknown = sorted(net for net in farads if net not in nets)
    if unknown:
        raise AllowanceError(f"{top} has no net {', '.join(unknown)}")
    for net, value in farads.items():
        if not math.isfinite(value) or value < 0:
            raise AllowanceError(f"{value!r} F on {net} is no capacitance")
    return inside(netlist, [f"{PROBE}_{net} {net} 0 {value:.6g}" for net, value in farads.items() if value > 0], top)


def inside(netlist, added, top=circuit.NAME):
    """The netlist with lines added at the end of the top subcircuit."""
    lines, inside_top, done = [], False, False
    for line in netlist.splitlines():
        words = line.split()
        if words[:2] == [".subckt", top]:
            inside_top = True
        elif inside_top and words[:1] == [".ends"] and words[1:2] in ([], [top]):
            lines += added
            inside_top, done = False, True
        lines.append(line)
    if not done:
        raise AllowanceError(f"the netlist holds no subcircuit {top}")
    return "\n".join(lines) + "\n"


def evaluation_copy(netlist, allowances, classes):
    """The sizing's evaluation copy: every node of a class carries the class's whole allowance."""
    farads = {net: allowances[name].total_ff * 1e-15 for name in CLASSES for net in classes[name]}
    return with_capacitors(netlist, farads)
