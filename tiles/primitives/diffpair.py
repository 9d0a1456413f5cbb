from dataclasses import dataclass

from tiles.primitives.devices import DUMMY, multiplier
from tiles.primitives.draw import ParameterError, new_canvas, size_tag
from tiles.primitives.guardring import ring_around
from tiles.primitives.routing import BusedCell, check_rows

PORTS = ("d1", "d2", "g1", "g2", "s", "b")
ROW_PATTERNS = ("ABBA", "BAAB")
DRAINS = {"A": "d1", "B": "d2"}
GATES = {"A": "g1", "B": "g2"}


@dataclass(frozen=True)
class DiffPair(BusedCell):
    device: str          # nmos or pmos
    width: float         # finger width, um
    length: float        # um
    fingers: int         # per device, over all rows
    rows: int = 1
    dummies: int = 1     # at each end of each row
    bus_width: float = 0.5

    @property
    def name(self):
        name = (f"diffpair_{self.device[0]}_w{size_tag(self.width)}_l{size_tag(self.length)}"
                f"_f{self.fingers}_r{self.rows}")
        return name + self.name_tail()

    def check(self, kit):
        where = f"diffpair {self.device} w={self.width} l={self.length} fingers={self.fingers} rows={self.rows}"
        check_rows(kit, where, self)
        if self.rows not in (1, 2):
            raise ParameterError(f"{where}: rows must be 1 (ABBA) or 2 (ABBA over BAAB)")
        if self.fingers <= 0 or self.fingers % (2 * self.rows):
            raise ParameterError(f"{where}: fingers must be a positive multiple of {2 * self.rows}, "
                                 f"because each row holds whole ABBA groups")
        self.check_reach(kit, where)

    def row_pattern(self, row):
        """Gate bar per finger and net per terminal of one row.

        Neighbouring fingers of one device share a drain, and of two devices a source,
        so every source terminal carries one finger of each device.
        """
        letters = ROW_PATTERNS[row] * (self.fingers // self.rows // 2)
        near = letters[0]
        gates = [DUMMY] * self.dummies
        nets = ["s"] * self.dummies + [DRAINS[letters[0]]]
        for index, letter in enumerate(letters):
            gates.append(0 if letter == near else 1)
            following = letters[index + 1] if index + 1 < len(letters) else None
            if following is None:
                nets.append(DRAINS[letter])
            else:
                nets.append(DRAINS[letter] if following == letter else "s")
        gates += [DUMMY] * self.dummies
        nets += ["s"] * self.dummies
        return gates, nets, near

    def bus_plan(self):
        """Rows, bus order, joins and gate nets, as bused_rows takes them."""
        rows = []
        for row in range(self.rows):
            gates, nets, near = self.row_pattern(row)
            far = "B" if near == "A" else "A"
            rows.append((gates, nets, {0: GATES[near], 1: GATES[far]}))
        order = ["d1", "d2", "s"] if self.rows == 1 else ["d1", "d2", "s", "d2", "d1"]
        return rows, order, ("d1", "d2"), ("g1", "g2")


# NETLIST

def diffpair_netlist(kit, pair):
    pair.check(kit)
    model = kit.models[pair.device]
    size = f"w={pair.width:g}{kit.size_unit} l={pair.length:g}{kit.size_unit}"
    lines = [f".subckt {pair.name} {' '.join(PORTS)}",
             f"XA d1 g1 s b {model} {size} {multiplier(kit, pair.fingers)}",
             f"XB d2 g2 s b {model} {size} {multiplier(kit, pair.fingers)}"]
    # an end dummy shares the outer drain, its gate and far side on s
    for row in range(pair.rows):
        if pair.dummies:
            drain = DRAINS[ROW_PATTERNS[row][0]]
            lines.append(f"XD{row} {drain} s s b {model} {size} {multiplier(kit, 2)}")
    if pair.dummies > 1:
        lines.append(f"XDS s s s b {model} {size} {multiplier(kit, 2 * (pair.dummies - 1) * pair.rows)}")
    lines.append(f".ends {pair.name}")
    return "\n".join(lines) + "\n"


# LAYOUT

def diffpair(kit, pair):
    pair.check(kit)
    canvas = new_canvas(kit, pair.name)
    pair.draw_rows(canvas)
    ring_around(canvas, pair.ring, "b")
    return canvas.layout, canvas.cell
