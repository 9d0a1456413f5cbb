from dataclasses import dataclass

import klayout.db as kdb

from tiles.primitives.devices import DUMMY, mos_row, row_pitch, strip_width
from tiles.primitives.draw import (Canvas, ParameterError, centred, has_local, landing, met1_cut, new_layout, nm,
                                   size_tag, snap, snap_down)
from tiles.primitives.guardring import draw_ring

PORTS = ("d1", "d2", "g1", "g2", "s", "b")
RING = {"nmos": "p", "pmos": "n"}
ROW_PATTERNS = ("ABBA", "BAAB")
DRAINS = {"A": "d1", "B": "d2"}
GATES = {"A": "g1", "B": "g2"}


@dataclass(frozen=True)
class DiffPair:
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
        if self.dummies != DiffPair.dummies:
            name += f"_d{self.dummies}"
        if self.bus_width != DiffPair.bus_width:
            name += f"_b{size_tag(self.bus_width)}"
        return name

    def check(self, kit):
        where = f"diffpair {self.device} w={self.width} l={self.length} fingers={self.fingers} rows={self.rows}"
        if self.device not in kit.models:
            raise ParameterError(f"{where}: device must be one of {', '.join(kit.models)}")
        if self.width < kit.mos_width_min:
            raise ParameterError(f"{where}: finger width under the kit's minimum {kit.mos_width_min} um")
        if self.length < kit.mos_length_min:
            raise ParameterError(f"{where}: length under the kit's minimum {kit.mos_length_min} um")
        for value in (self.width, self.length, self.bus_width):
            if kit.nm(value) % kit.nm(kit.grid):
                raise ParameterError(f"{where}: {value} um is off the {kit.grid} um grid")
        if self.rows not in (1, 2):
            raise ParameterError(f"{where}: rows must be 1 (ABBA) or 2 (ABBA over BAAB)")
        if self.fingers <= 0 or self.fingers % (2 * self.rows):
            raise ParameterError(f"{where}: fingers must be a positive multiple of {2 * self.rows}, "
                                 f"because each row holds whole ABBA groups")
        if not 0 <= self.dummies <= 4:
            raise ParameterError(f"{where}: dummies must be 0 to 4 at each end")
        if self.bus_width < bus_width_min(kit):
            raise ParameterError(f"{where}: bus width {self.bus_width} um under {bus_width_min(kit)} um, "
                                 f"the narrowest met2 that encloses a via1 at its end")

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


def bus_width_min(kit):
    """Narrowest bus in um. The bus meets each strip's via only with its side enclosure
    along its length, so the end enclosure (m2.5) must come from its width."""
    return round(kit.via1_size + 2 * kit.met2_enclose_via1_end, 6)


def device_region(kit, layout, cell):
    """Box in um (x0, y0, x1, y1) over the pair's gates and diffusion, which its ring must
    enclose. On SG13G2 the ring's tap is on the diffusion's layer, so only the diffusion
    shapes without a hole are taken."""
    box = cell.bbox(layout.find_layer(*kit.layers["poly"]))
    diffusion = kdb.Region(cell.begin_shapes_rec(layout.find_layer(*kit.layers["diff"]))).merged()
    for polygon in diffusion.each():
        if polygon.holes() == 0:
            box += polygon.bbox()
    box = box.to_dtype(layout.dbu)
    return (box.left, box.bottom, box.right, box.top)


# NETLIST

def diffpair_netlist(kit, pair):
    pair.check(kit)
    model = kit.models[pair.device]
    size = f"w={pair.width:g}{kit.mos_unit} l={pair.length:g}{kit.mos_unit}"
    lines = [f".subckt {pair.name} {' '.join(PORTS)}",
             f"XA d1 g1 s b {model} {size} m={pair.fingers}",
             f"XB d2 g2 s b {model} {size} m={pair.fingers}"]
    # an end dummy shares the outer drain, its gate and far side on s
    for row in range(pair.rows):
        if pair.dummies:
            drain = DRAINS[ROW_PATTERNS[row][0]]
            lines.append(f"XD{row} {drain} s s b {model} {size} m=2")
    if pair.dummies > 1:
        lines.append(f"XDS s s s b {model} {size} m={2 * (pair.dummies - 1) * pair.rows}")
    lines.append(f".ends {pair.name}")
    return "\n".join(lines) + "\n"


# LAYOUT

def diffpair(kit, pair):
    pair.check(kit)
    layout = new_layout()
    cell = layout.create_cell(pair.name)
    canvas = Canvas(kit, layout, cell)
    width, length = kit.nm(pair.width), kit.nm(pair.length)
    via, via_end = nm(kit, "via1_size"), nm(kit, "met1_enclose_via1_end")
    strip = strip_width(kit)
    space = nm(kit, "met1_space")

    # BUSES
    bus = snap(kit, kit.nm(pair.bus_width))
    bus_gap = snap(kit, 2 * nm(kit, "met2_space"))
    first_bus = snap(kit, nm(kit, "poly_extend_diff") + 2 * nm(kit, "poly_space"))
    order = ["d1", "d2", "s"] if pair.rows == 1 else ["d1", "d2", "s", "d2", "d1"]
    bus_top = [-first_bus - index * (bus + bus_gap) for index in range(len(order))]
    bus_centre = [snap_down(kit, top - bus / 2) for top in bus_top]
    lower_row = bus_top[-1] - bus - first_bus

    def bus_index(net, row):
        if net == "s" or row == 0:
            return order.index(net)
        return len(order) - 1 - order.index(net)

    def bus_of(net, row):
        return bus_centre[bus_index(net, row)]

    # ROWS
    terminal, pitch = row_pitch(kit, length)
    rails = {}
    rows = []
    for row_index in range(pair.rows):
        gates, nets, near = pair.row_pattern(row_index)
        if row_index == 0:
            canvas.trans = kdb.Trans()
            to_local = lambda y: y
        else:
            canvas.trans = kdb.Trans(kdb.Trans.M0, kdb.Vector(0, lower_row))
            to_local = lambda y: lower_row - y
        ends = [min(to_local(y) for y in centred(kit, bus_of(net, row_index), via)) - via_end for net in nets]
        row = mos_row(canvas, pair.device, width, length, gates, ends)
        rows.append(row)

        # gate rails on met1 over the bars, through cuts where the bars are local interconnect
        cut = met1_cut(kit)
        size, cut_end = nm(kit, f"{cut}_size"), nm(kit, f"met1_enclose_{cut}_end")
        far = "B" if near == "A" else "A"
        for bar, letter in ((0, near), (1, far)):
            y = row.bar_y[bar]
            left, right = row.bar_span[bar]
            if has_local(kit):
                for x, gate in zip(row.finger_x, gates):
                    if gate == bar:
                        canvas.column(cut, x, size, y, y + size)
            reach = nm(kit, f"met1_enclose_{cut}")
            left = centred(kit, left, size)[0] - reach
            right = centred(kit, right, size)[1] + reach
            rails[(row_index, letter)] = canvas.placed(kdb.Box(left, y - cut_end, right, y + size + cut_end))

        # source and drain vias onto the buses
        canvas.trans = kdb.Trans()
        for x, net in zip(row.terminal_x, nets):
            canvas.column("via1", x, via, *centred(kit, bus_of(net, row_index), via))
    canvas.trans = kdb.Trans()

    # SIDE COLUMNS
    first_x, last_x = rows[0].terminal_x[0], rows[0].terminal_x[-1]
    # a join column's via sits beside the end terminal's via on the same bus when there are no dummies
    column = max(strip + space, via + nm(kit, "via1_space"))
    join_x = {"d1": first_x - column, "d2": last_x + column}
    gate_x = {"A": first_x - 2 * column, "B": last_x + 2 * column}
    bus_span = {net: [centred(kit, first_x, strip)[0], centred(kit, last_x, strip)[1]] for net in ("d1", "d2", "s")}

    for letter in ("A", "B"):
        boxes = [box for (row_index, name), box in rails.items() if name == letter]
        left, right = centred(kit, gate_x[letter], strip)
        for box in boxes:
            canvas.box("met1", min(box.left, left), box.bottom, max(box.right, right), box.top)
        bottom = min(box.bottom for box in boxes)
        top = max(box.top for box in boxes)
        canvas.pin(GATES[letter], "met1", left, bottom, right, top)

    if pair.rows == 2:
        for net in ("d1", "d2"):
            x = join_x[net]
            upper, lower = centred(kit, bus_of(net, 0), via), centred(kit, bus_of(net, 1), via)
            for y0, y1 in (upper, lower):
                canvas.column("via1", x, via, y0, y1)
            canvas.column("met1", x, strip, lower[0] - via_end, upper[1] + via_end)
            span = bus_span[net]
            left, right = centred(kit, x, strip)
            span[0], span[1] = min(span[0], left), max(span[1], right)

    for net in ("d1", "d2", "s"):
        left, right = bus_span[net]
        for index, name in enumerate(order):
            if name == net:
                canvas.box("met2", left, bus_top[index] - bus, right, bus_top[index])
        top = bus_top[bus_index(net, 0)]
        canvas.pin(net, "met2", left, top - bus, right, top)

    # GUARD RING
    content = kdb.Box()
    for name in ("diff", "poly", landing(kit), "met1", "met2", "npc"):
        if name in kit.layers:
            content += cell.bbox(canvas.layer(name))
    implant = nm(kit, "implant_enclose_diff")
    clearance = max(nm(kit, "tap_diff_space"), nm(kit, f"{landing(kit)}_space"), nm(kit, "met1_space"),
                    nm(kit, "poly_cont_pimplant_space") + implant, nm(kit, "implant_gate_space") + implant,
                    2 * implant)
    clearance = snap(kit, clearance)
    inner = content.enlarged(clearance, clearance)
    inner = kdb.Box(-snap(kit, -inner.left), -snap(kit, -inner.bottom), snap(kit, inner.right), snap(kit, inner.top))
    reach = kit.nm(kit.latchup_tap_distance)
    if min(inner.width(), inner.height()) >= 2 * reach:
        raise ParameterError(f"{pair.name}: devices lie over {kit.latchup_tap_distance} um from the ring")
    draw_ring(canvas, RING[pair.device], inner, "b")
    return layout, cell
