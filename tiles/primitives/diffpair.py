from dataclasses import dataclass

from tiles.primitives.devices import DUMMY, finger_drain, junction_sizes, multiplier
from tiles.primitives.draw import ParameterError, size_tag
from tiles.primitives.routing import BusedCell, bused_cell, check_rows

PORTS = ("d1", "d2", "g1", "g2", "s", "b")
ROW_PATTERNS = ("ABBA", "BAAB")
DRAINS = {"A": "d1", "B": "d2"}
GATES = {"A": "g1", "B": "g2"}
NEUTRALISERS = {"A": "nA", "B": "nB"}   # finger marks, by the device whose gate they take
ACROSS = {"d1": "B", "d2": "A"}          # device whose neutralisers stand on each drain


@dataclass(frozen=True)
class DiffPair(BusedCell):
    device: str          # nmos or pmos
    width: float         # finger width, um
    length: float        # um
    fingers: int         # per device, over all rows
    rows: int = 1
    dummies: int = 1     # at each end of each row
    bus_width: float = 0.5
    neutralisers: int = 0   # minimum-length fingers per device, gate on its gate, both sides on the other drain

    @property
    def name(self):
        name = (f"diffpair_{self.device[0]}_w{size_tag(self.width)}_l{size_tag(self.length)}"
                f"_f{self.fingers}_r{self.rows}")
        name += self.name_tail()
        return name + (f"_n{self.neutralisers}" if self.neutralisers else "")

    def check(self, kit):
        where = f"diffpair {self.device} w={self.width} l={self.length} fingers={self.fingers} rows={self.rows}"
        check_rows(kit, where, self)
        if self.rows not in (1, 2):
            raise ParameterError(f"{where}: rows must be 1 (ABBA beside BAAB) or 2 (ABBA over BAAB)")
        if self.fingers <= 0 or self.fingers % (2 * self.rows):
            raise ParameterError(f"{where}: fingers must be a positive multiple of {2 * self.rows}, "
                                 f"because each row holds whole ABBA groups")
        if self.rows == 1 and not self.dummies:
            raise ParameterError(f"{where}: one row holds two halves parted by dummies, and its ends need "
                                 f"at least one dummy to match the parting. A pair without dummies takes two rows")
        if isinstance(self.neutralisers, bool) or not isinstance(self.neutralisers, int) or self.neutralisers < 0:
            raise ParameterError(f"{where}: neutralisers must be a whole number of fingers per device, 0 for none")
        self.check_reach(kit, where)

    def row_pattern(self, row):
        """Gate bar per finger and net per terminal of one row.

        Neighbouring fingers of one device share a drain, and of two devices a source, so every
        source terminal between fingers carries one finger of each device. One row holds two
        halves, the second the first with A and B swapped, parted by a dummy on each side of an
        s terminal: each drain then takes the same end and inner terminals, and both have
        dummies beside them.

        A neutraliser is marked nA or nB, after the device whose gate it takes. Neutralisers
        stand at both ends of each half, or of each row in two rows, between terminals of the
        drain that ends it, and of an odd count the extra one goes to the left end. The second
        half or row is the first with A and B swapped, so each drain takes the same
        neutralisers at its ends as the other.
        """
        ends = self.dummies
        if self.rows == 2:
            letters = ROW_PATTERNS[row] * (self.fingers // 4)
            gates, nets = self.half(letters, near=letters[0])
            return [DUMMY] * ends + gates + [DUMMY] * ends, ["s"] * ends + nets + ["s"] * ends, letters[0]

        first = (ROW_PATTERNS[0] * self.fingers)[:self.fingers]
        second = first.translate(str.maketrans("AB", "BA"))
        gates, nets = self.half(first, near="A")
        more_gates, more_nets = self.half(second, near="A")
        gates = [DUMMY] * ends + gates + [DUMMY, DUMMY] + more_gates + [DUMMY] * ends
        nets = ["s"] * ends + nets + ["s"] + more_nets + ["s"] * ends
        return gates, nets, "A"

    def half(self, letters, near):
        """Gate bars and terminal nets of fingers that start and end on a drain, with the
        neutralisers beyond both ends."""
        gates = [0 if letter == near else 1 for letter in letters]
        nets = [DRAINS[letters[0]]]
        for index, letter in enumerate(letters):
            following = letters[index + 1] if index + 1 < len(letters) else None
            nets.append(DRAINS[letter] if following in (letter, None) else "s")

        left, right = (self.neutralisers + 1) // 2, self.neutralisers // 2
        first, last = nets[0], nets[-1]
        gates = [NEUTRALISERS[ACROSS[first]]] * left + gates + [NEUTRALISERS[ACROSS[last]]] * right
        nets = [first] * left + nets + [last] * right
        return gates, nets

    def bus_plan(self):
        """Rows, bus order, joins and gate nets, as bused_rows takes them. A neutraliser is a
        short finger on its own device's gate bar."""
        rows = []
        for row in range(self.rows):
            gates, nets, near = self.row_pattern(row)
            far = "B" if near == "A" else "A"
            bars = {NEUTRALISERS[near]: 0, NEUTRALISERS[far]: 1}
            short = {index for index, gate in enumerate(gates) if gate in bars}
            gates = [bars.get(gate, gate) for gate in gates]
            rows.append((gates, nets, {0: GATES[near], 1: GATES[far]}, short))
        order = ["d1", "d2", "s"] if self.rows == 1 else ["d1", "d2", "s", "d2", "d1"]
        return rows, order, ("d1", "d2"), ("g1", "g2")


# NETLIST

def diffpair_netlist(kit, pair):
    pair.check(kit)
    model = kit.models[pair.device]
    size = f"w={pair.width:g}{kit.size_unit} l={pair.length:g}{kit.size_unit}"
    fingers = finger_lines(kit, pair)

    def junctions(line, drain):
        return junction_sizes(kit, fingers[line], drain)

    lines = [f".subckt {pair.name} {' '.join(PORTS)}",
             f"XA d1 g1 s b {model} {size} {junctions('XA', 'd1')} {multiplier(kit, pair.fingers)}",
             f"XB d2 g2 s b {model} {size} {junctions('XB', 'd2')} {multiplier(kit, pair.fingers)}"]
    # a dummy beside a drain shares it, its gate and far side on s
    for drain in ("d1", "d2"):
        line = f"XD{drain[1]}"
        if fingers[line]:
            lines.append(f"{line} {drain} s s b {model} {size} {junctions(line, drain)} "
                         f"{multiplier(kit, len(fingers[line]))}")
    if fingers["XDS"]:
        lines.append(f"XDS s s s b {model} {size} {junctions('XDS', 's')} {multiplier(kit, len(fingers['XDS']))}")

    # NEUTRALISERS
    # off devices whose overlap carries each gate's signal onto the other drain, against the
    # pair device's own gate-drain capacitance
    if pair.neutralisers:
        short = f"w={pair.width:g}{kit.size_unit} l={kit.mos_length_min:g}{kit.size_unit}"
        lines += [f"XNA d2 g1 d2 b {model} {short} {junctions('XNA', 'd2')} {multiplier(kit, pair.neutralisers)}",
                  f"XNB d1 g2 d1 b {model} {short} {junctions('XNB', 'd1')} {multiplier(kit, pair.neutralisers)}"]
    lines.append(f".ends {pair.name}")
    return "\n".join(lines) + "\n"


def finger_lines(kit, pair):
    """Junctions of every finger, by the netlist line that stands for it."""
    lines = {line: [] for line in ("XA", "XB", "XD1", "XD2", "XDS", "XNA", "XNB")}
    names = {("g1", False): "XA", ("g2", False): "XB", ("g1", True): "XNA", ("g2", True): "XNB"}
    for gate, short, sides in pair.finger_junctions(kit):
        if gate == DUMMY:
            drain = finger_drain(sides)
            lines["XDS" if drain == "s" else f"XD{drain[1]}"].append(sides)
        else:
            lines[names[gate, short]].append(sides)
    return lines


# LAYOUT

def diffpair(kit, pair):
    return bused_cell(kit, pair)
