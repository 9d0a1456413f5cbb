import math
import pathlib
import tomllib
from dataclasses import dataclass

from tiles.logamp.theory import Law, step_ratio
from tiles.primitives.diffpair import DiffPair, diffpair_netlist
from tiles.primitives.draw import ParameterError
from tiles.primitives.mirror import Mirror, mirror_netlist
from tiles.primitives.resarray import ResArray, resarray_netlist

NAME = "logamp"
PORTS = ("vinp", "vinn", "voutp", "voutn", "ibias", "vdd", "vss")
PATHS = 4
DEGENERATED_FIRST = (1, 2)       # paths whose first stage is source-degenerated (second review S1)
GENERIC_RESISTOR = "rpoly"
SIZING = pathlib.Path("sizing")


class SizingError(ValueError):
    pass


# SIZING
@dataclass(frozen=True)
class Sized:
    """A number taken from the sizing file, with the key it came from."""
    value: object
    key: str

    def __str__(self):
        return f"{{{self.key}}}"


class Sizing:
    def __init__(self, table, source="sizing"):
        self.table = table
        self.source = source

    @classmethod
    def load(cls, kit_name, folder=SIZING):
        path = pathlib.Path(folder) / f"{kit_name}.toml"
        if not path.is_file():
            raise SizingError(f"{path}: no sizing file for kit {kit_name}")
        try:
            table = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise SizingError(f"{path}: {error}") from None
        return cls(table, str(path))

    def __call__(self, key, index=None):
        node = self.table
        for part in key.split("."):
            if not isinstance(node, dict) or part not in node:
                raise SizingError(f"{self.source}: no value {key}")
            node = node[part]
        if index is not None:
            if not isinstance(node, list) or len(node) <= index:
                raise SizingError(f"{self.source}: {key} needs a value for each of the {PATHS} paths")
            return Sized(node[index], f"{key}[{index}]")
        return Sized(node, key)

    def number(self, key):
        value = self(key).value
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise SizingError(f"{self.source}: {key} is {value!r}, not a positive number")
        return float(value)

    # DESIGN VALUES
    def summing_tail(self):
        return self.number("range.il")

    def resistance(self, key, index=None):
        """Nominal ohms of a resistor given as a connection of units, from the unit's nominal value."""
        found = self(key, index).value
        try:
            share = ResArray(1.0, 1.0, (found,)).value(0)
        except ValueError:
            raise SizingError(f"{self.source}: {key} is {found!r}, not a connection") from None
        return self.number("unit.ohms") * share

    def output_load(self):
        return self.resistance("resistors.output")

    def designed_slope(self):
        """Volts per dB of the differential output, I_L*R_O/(20*log10(A))."""
        return self.summing_tail() * self.output_load() / (20 * math.log10(step_ratio()))


# INSTANCES
@dataclass(frozen=True)
class Instance:
    name: str
    kind: str             # diffpair, mirror or resarray
    spec: object          # the primitive's parameters, in values
    named: dict           # the same parameters, by sizing key
    nets: tuple           # in the cell's port order

    def rendered(self):
        return f"X{self.name} {' '.join(self.nets)} {self.spec.name}"

    def neutral(self):
        sizes = " ".join(f"{field}={value}" for field, value in self.named.items())
        return f"X{self.name} {' '.join(self.nets)} {self.kind} {sizes}"


def value(item):
    return item.value if isinstance(item, Sized) else item


def role_fields(sizing, role, names, optional=("rows",)):
    """A role's sizes by key; the optional ones take the cell's default where the role has none."""
    fields = {name: sizing(f"{role}.{name}") for name in names}
    for name in optional:
        if name in sizing(role).value:
            fields[name] = sizing(f"{role}.{name}")
    return fields


def pair(sizing, name, role, d1, d2, g1, g2, s):
    fields = role_fields(sizing, role, ("device", "width", "length", "fingers"), ("rows", "neutralisers"))
    spec = DiffPair(**{field: value(item) for field, item in fields.items()})
    return Instance(name, "diffpair", spec, fields, (d1, d2, g1, g2, s, "vss"))


def capacitor(sizing, name, role, key, path, nodes):
    """A pair cell wired as two matched gate capacitors on a node pair, with drains, sources and
    body on vss (nmos) or vdd (pmos); none where the sizing gives no fingers."""
    fingers = sizing(f"{role}.{key}", path - 1)
    if isinstance(fingers.value, bool) or not isinstance(fingers.value, int) or fingers.value < 0:
        raise SizingError(f"{sizing.source}: {fingers.key} is {fingers.value!r}, not a count of fingers")
    if not fingers.value:
        return []
    fields = role_fields(sizing, role, ("device", "width", "length"))
    fields["fingers"] = fingers
    spec = DiffPair(**{field: value(item) for field, item in fields.items()})
    rail = "vss" if spec.device == "nmos" else "vdd"
    return [Instance(name, "diffpair", spec, fields, (rail, rail, *nodes, rail, rail))]


def side(sizing, name, role, drain, gate, source):
    """One side of a degenerated stage: a pair cell with its halves joined, so that the side is
    a device of the plain stage's size on its own source."""
    whole = sizing(f"{role}.fingers")
    if not isinstance(whole.value, int) or whole.value % 4:
        raise SizingError(f"{sizing.source}: {role}.fingers is {whole.value!r}; a degenerated side splits "
                          f"the device into two halves of whole ABBA groups, so it must be a multiple of 4")
    fields = role_fields(sizing, role, ("device", "width", "length"))
    fields["fingers"] = Sized(whole.value // 2, f"{role}.fingers/2")
    spec = DiffPair(**{field: value(item) for field, item in fields.items()})
    return Instance(name, "diffpair", spec, fields, (drain, drain, gate, gate, source, "vss"))


def mirror(sizing, name, role, ratios, drains, gate, source, body):
    fields = role_fields(sizing, role, ("device", "width", "length"))
    spec = Mirror(**{field: value(item) for field, item in fields.items()},
                  ratios=tuple(value(ratio) for ratio in ratios))
    fields["ratios"] = ",".join(str(ratio) for ratio in ratios)
    return Instance(name, "mirror", spec, fields, (*drains, gate, source, body))


def array(sizing, name, resistors, ends):
    """A resistor array of the load's unit. A resistor is a connection ("2p", "4s") or a count of
    units in series."""
    fields = {"device": GENERIC_RESISTOR, "width": sizing("unit.width"), "length": sizing("unit.length")}
    connections = [connection(item) for item in resistors]
    fields["resistors"] = ",".join(f"{item}s" if isinstance(value(item), int) else str(item) for item in resistors)
    spec = ResArray(width=value(fields["width"]), length=value(fields["length"]), resistors=tuple(connections))
    return Instance(name, "resarray", spec, fields, (*ends, "vss"))


def connection(item):
    found = value(item)
    return f"{found}s" if isinstance(found, int) and not isinstance(found, bool) else found


# CIRCUIT
def stage(sizing, path, number, inputs, outputs):
    """One resistively loaded NMOS stage of a path, plain or degenerated, with its tails.
    Returns the instances and the (units, drain net) of each tail."""
    role = "first" if number == 1 else "second"
    tag = f"s{number}p{path}"
    degeneration = sizing(f"paths.{role}_degeneration", path - 1)
    units = degeneration.value
    if isinstance(units, bool) or not isinstance(units, int) or units < 0:
        raise SizingError(f"{sizing.source}: paths.{role}_degeneration[{path - 1}] is {units!r}, "
                          f"not a count of resistor units")
    if number == 1 and path in DEGENERATED_FIRST and units == 0:
        raise SizingError(f"{sizing.source}: the first stage of path {path} must be degenerated, because a plain "
                          f"first stage switches fully near 0.24 V, under the path's knee (second review S1)")
    if number == 1 and path not in DEGENERATED_FIRST and units > 0:
        raise SizingError(f"{sizing.source}: the first stage of path {path} must be plain, because the high-gain "
                          f"paths need a plain stage's gain twice")

    positive, negative = inputs
    high, low = outputs            # high follows the positive input
    load = sizing("paths.load", path - 1)
    tail = sizing("bias.stage")
    if units == 0:
        instances = [pair(sizing, tag, role, low, high, positive, negative, f"t{tag}")]
        tails = [(tail, f"t{tag}")]
        resistors, ends = [load, load], ["vdd", low, "vdd", high]
    else:
        half = tail.value // 2
        if tail.value % 2:
            raise SizingError(f"{sizing.source}: bias.stage is {tail.value}, and a degenerated stage splits it "
                              f"between two tails")
        instances = [side(sizing, f"{tag}a", role, low, positive, f"t{tag}a"),
                     side(sizing, f"{tag}b", role, high, negative, f"t{tag}b")]
        tails = [(Sized(half, "bias.stage/2"), f"t{tag}a"), (Sized(half, "bias.stage/2"), f"t{tag}b")]
        resistors = [load, load, degeneration]
        ends = ["vdd", low, "vdd", high, f"t{tag}a", f"t{tag}b"]
    instances.append(array(sizing, f"r{tag}", resistors, ends))
    return instances, tails


def logamp(sizing):
    """Every instance of the amplifier, in the order the netlist lists them."""
    instances, columns, degenerated = [], {}, {}

    # GAIN PATHS
    for path in range(1, PATHS + 1):
        inner = (f"a{path}p", f"a{path}n")
        out = (f"p{path}p", f"p{path}n")
        first, first_tails = stage(sizing, path, 1, ("vinp", "vinn"), inner)
        second, second_tails = stage(sizing, path, 2, inner, out)
        instances += first + second
        columns[path] = first_tails + second_tails
        for number, tails in ((1, first_tails), (2, second_tails)):
            degenerated[(path, number)] = [net for _, net in tails] if len(tails) == 2 else None

    # MATCHING CAPACITORS
    # gate capacitors on the lighter nodes between stages, so that every path's two poles
    # match path 4's
    for path in range(1, PATHS + 1):
        for node, key in (("a", "inner"), ("p", "outer")):
            instances += capacitor(sizing, f"c{node}{path}", "matching", key, path,
                                   (f"{node}{path}p", f"{node}{path}n"))

    # TAIL CAPACITORS
    # gate capacitors on the two tails of each degenerated stage, which set its phase at f_phase
    # against the plain stages (third review T3)
    for path in range(1, PATHS + 1):
        for number, key in ((1, "first"), (2, "second")):
            tails = degenerated[(path, number)]
            if tails:
                instances += capacitor(sizing, f"cts{number}p{path}", "tail_capacitors", key, path, tails)
            elif sizing(f"tail_capacitors.{key}", path - 1).value != 0:
                raise SizingError(f"{sizing.source}: tail_capacitors.{key}[{path - 1}] must be 0, because the "
                                  f"{key} stage of path {path} is plain and has no tail pair")

    # GAIN-STAGE TAILS
    # one bias cell a column on the core's gate net nb, each tail beside its stage, so that only
    # nb crosses the block
    for path in range(1, PATHS + 1):
        instances.append(mirror(sizing, f"bias{path}", "bias", [units for units, _ in columns[path]],
                                [net for _, net in columns[path]], "nb", "vss", "vss"))

    # SUMMING AND LIMITING STAGE
    for path in range(1, PATHS + 1):
        instances.append(pair(sizing, f"sum{path}", "summing", "voutn", "voutp", f"p{path}p", f"p{path}n",
                              f"tail{path}"))
    output = sizing("resistors.output")
    instances.append(array(sizing, "rout", [output, output], ["vdd", "voutp", "vdd", "voutn"]))
    summing = [sizing("tails.wide")] + [sizing("tails.narrow")] * (PATHS - 1)
    instances.append(mirror(sizing, "tails", "tails", [sizing("tails.reference"), *summing],
                            ["ibias", *(f"tail{path}" for path in range(1, PATHS + 1))], "ibias", "vss", "vss"))

    # CONSTANT-GM CORE
    instances.append(mirror(sizing, "cored", "bias", [sizing("bias.core")], ["nb"], "nb", "vss", "vss"))
    wide = sizing("bias.core_ratio")
    if not isinstance(wide.value, int) or wide.value < 4 or wide.value % 2:
        raise SizingError(f"{sizing.source}: bias.core_ratio is {wide.value!r}; the wide device is two equal "
                          f"halves, so it must be an even count of at least 4 core units")
    halves = [Sized(wide.value // 2, "bias.core_ratio/2")] * 2
    instances.append(mirror(sizing, "corek", "bias", halves, ["pg", "pg"], "nb", "rb", "vss"))
    instances.append(mirror(sizing, "corep", "corep", [2, 2], ["pg", "nb"], "pg", "vdd", "vdd"))
    instances.append(array(sizing, "rcore", [sizing("resistors.core")], ["rb", "vss"]))

    # START-UP
    # st is held high by a weak pull-up while nb is low, and pulls pg down to start the core
    instances.append(pair(sizing, "startn", "startn", "st", "pg", "nb", "st", "vss"))
    instances.append(mirror(sizing, "startp", "startp", [2, 2], ["st", "st"], "vss", "vdd", "vdd"))
    return instances


# NETLISTS
def neutral_netlist(sizing, instances):
    lines = [f"* {NAME}: kit-neutral netlist, written by tiles.logamp.circuit",
             f"* generic devices nmos, pmos and {GENERIC_RESISTOR}; sizes by name from the kit's sizing file",
             f".subckt {NAME} {' '.join(PORTS)}"]
    lines += [instance.neutral() for instance in instances]
    lines.append(f".ends {NAME}")
    return "\n".join(lines) + "\n"


NETLISTERS = {"diffpair": diffpair_netlist, "mirror": mirror_netlist, "resarray": resarray_netlist}


def rendered_netlist(kit, sizing, instances):
    lines = [f"* {NAME} on {kit.name}: written by tiles.logamp.circuit from {sizing.source}"]
    cells = {}
    for instance in instances:
        if instance.spec.name in cells:
            continue
        try:
            cells[instance.spec.name] = NETLISTERS[instance.kind](kit, instance.spec)
        except ParameterError as error:
            keys = ", ".join(str(item.key) for item in instance.named.values() if isinstance(item, Sized))
            raise SizingError(f"{sizing.source}: X{instance.name} from {keys}: {error}") from None
    lines += [text.rstrip("\n") for text in cells.values()]
    lines.append(f".subckt {NAME} {' '.join(PORTS)}")
    lines += [instance.rendered() for instance in instances]
    lines.append(f".ends {NAME}")
    return "\n".join(lines) + "\n"


def bench_netlist(kit, sizing):
    """What the amplifier's benches take from the sizing: the bandgap stand-in's resistor, on
    which a bench puts the designed V_BG so that ibias follows the load's unit, V_BG, vicm and
    the design's breakpoints."""
    spec = ResArray(width=sizing("unit.width").value, length=sizing("unit.length").value,
                    resistors=(connection(sizing("resistors.reference")),))
    lines = [f"* {NAME} bench values on {kit.name}: written by tiles.logamp.circuit from {sizing.source}",
             resarray_netlist(kit, spec).rstrip("\n"),
             f".subckt {NAME}_standin a b sub",
             f"X1 a b sub {spec.name}",
             f".ends {NAME}_standin",
             f".param {NAME}_vbg = {sizing.number('interface.vbg'):g}",
             f".param {NAME}_vicm = {sizing.number('interface.vicm'):g}"]
    breakpoints = Law.centred(sizing.number("range.centre"), sizing.summing_tail()).breakpoints()
    lines += [f".param {NAME}_break{index} = {point:.6g}" for index, point in enumerate(breakpoints)]
    return "\n".join(lines) + "\n"


def write(kit, out, neutral_out, sizing=None):
    """The neutral and the kit's netlist of the amplifier, and its bench values; returns their paths."""
    sizing = sizing or Sizing.load(kit.name)
    instances = logamp(sizing)
    texts = {neutral_out / f"{NAME}.spice": neutral_netlist(sizing, instances),
             out / "spice" / f"{NAME}.spice": rendered_netlist(kit, sizing, instances),
             out / "spice" / f"{NAME}_bench.spice": bench_netlist(kit, sizing)}
    for path, text in texts.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return list(texts)
