import klayout.db as kdb

from tiles.primitives.devices import DUMMY, mos_row, row_junctions, strip_width
from tiles.primitives.draw import (ParameterError, centred, check_grid, has_local, met1_cut, new_canvas, new_outline, nm,
                                   size_tag, snap, snap_down)
from tiles.primitives.guardring import RING, beyond_reach, ring_around, ring_hole


class BusedCell:
    """What the cells of bused rows share: the ring around their device, and the tail of a
    name for dummies and bus width where these differ from the cell's defaults."""

    @property
    def ring(self):
        return RING[self.device]

    def name_tail(self):
        tail = ""
        if self.dummies != type(self).dummies:
            tail += f"_d{self.dummies}"
        if self.bus_width != type(self).bus_width:
            tail += f"_b{size_tag(self.bus_width)}"
        return tail

    def draw_rows(self, canvas):
        """The cell's rows, buses and side columns, without the ring."""
        rows, order, joins, gate_nets = self.bus_plan()
        bused_rows(canvas, self.device, self.width, self.length, rows, order, self.bus_width,
                   joins=joins, gate_nets=gate_nets)

    def finger_junctions(self, kit):
        """(gate net, short, row_junctions) of every finger of the cell's rows, row by row, the
        gate net DUMMY for a dummy and short for a finger drawn at the kit's minimum length."""
        rows, _, _, _ = self.bus_plan()
        found = []
        for gates, nets, bar_nets, *short in rows:
            short = short[0] if short else ()
            lengths = finger_lengths(kit, kit.nm(self.length), len(gates), short)
            sides = row_junctions(kit, kit.nm(self.width), lengths, nets)
            for index, gate in enumerate(gates):
                found.append((DUMMY if gate == DUMMY else bar_nets[gate], index in short, sides[index]))
        return found

    def ring_hole(self, kit):
        """Inner box (nm) of the cell's ring."""
        outline = new_outline(kit, self.name)
        self.draw_rows(outline)
        return ring_hole(outline)

    def check_reach(self, kit, where):
        """Refuse a cell whose ring would stand farther from its devices than the kit's
        latch-up tap distance. The rows are laid by the drawing's own code on an outline, and
        the ring's own code takes its hole from that, so the check and the drawing agree."""
        hole = self.ring_hole(kit)
        if beyond_reach(kit, hole):
            width, height = hole.width() / 1000, hole.height() / 1000
            raise ParameterError(f"{where}: the ring's hole would be {width:g} x {height:g} um, so its middle lies "
                                 f"over the kit's latch-up tap distance of {kit.latchup_tap_distance:g} um "
                                 f"from the ring")


def bused_cell(kit, spec):
    """Layout of a bused cell: its rows and buses inside its closed ring."""
    spec.check(kit)
    canvas = new_canvas(kit, spec.name)
    spec.draw_rows(canvas)
    ring_around(canvas, spec.ring, "b")
    return canvas.layout, canvas.cell


def bus_width_min(kit):
    """Narrowest bus in um. The bus meets each strip's via only with its side enclosure
    along its length, so the end enclosure (m2.5) must come from its width."""
    return round(kit.via1_size + 2 * kit.met2_enclose_via1_end, 6)


def check_rows(kit, where, cell):
    """Refuse sizes that no row of bused fingers can take: device, width, length, grid,
    dummies and bus width of a cell's parameters."""
    if cell.device not in kit.models:
        raise ParameterError(f"{where}: device must be one of {', '.join(kit.models)}")
    if cell.width < kit.mos_width_min:
        raise ParameterError(f"{where}: finger width under the kit's minimum {kit.mos_width_min} um")
    if cell.length < kit.mos_length_min:
        raise ParameterError(f"{where}: length under the kit's minimum {kit.mos_length_min} um")
    check_grid(kit, where, cell.width, cell.length, cell.bus_width)
    if not 0 <= cell.dummies <= 4:
        raise ParameterError(f"{where}: dummies must be 0 to 4 at each end")
    if cell.bus_width < bus_width_min(kit):
        raise ParameterError(f"{where}: bus width {cell.bus_width} um under {bus_width_min(kit)} um, "
                             f"the narrowest met2 that encloses a via1 at its end")


def finger_lengths(kit, length, fingers, short):
    """Gate length in nm of each finger of a row, the short ones at the kit's minimum."""
    return [nm(kit, "mos_length_min") if index in short else length for index in range(fingers)]


def bused_rows(canvas, device, width, length, rows, order, bus_width, joins, gate_nets):
    """Rows of fingers over met2 buses, gate rails joined in side columns.

    rows: per row (gates, nets, bar_nets), as mos_row takes them, with the gate net of each bar,
    and in a row with shorter fingers a fourth item, the fingers drawn at the kit's minimum length.
    The second row is mirrored below the buses. order: the buses from the top; a net listed
    twice has one bus for each row and is joined at the side (joins), a net listed once is
    shared by both rows. Side columns go left and right in turn, joins first, then gate nets.
    """
    kit = canvas.kit
    width, length = kit.nm(width), kit.nm(length)
    via, via_end = nm(kit, "via1_size"), nm(kit, "met1_enclose_via1_end")
    strip = strip_width(kit)
    space = nm(kit, "met1_space")

    # BUSES
    bus = snap(kit, kit.nm(bus_width))
    bus_gap = snap(kit, 2 * nm(kit, "met2_space"))
    first_bus = snap(kit, nm(kit, "poly_extend_diff") + 2 * nm(kit, "poly_space"))
    bus_top = [-first_bus - index * (bus + bus_gap) for index in range(len(order))]
    bus_centre = [snap_down(kit, top - bus / 2) for top in bus_top]
    lower_row = bus_top[-1] - bus - first_bus

    def bus_index(net, row):
        if order.count(net) == 1 or row == 0:
            return order.index(net)
        return len(order) - 1 - order.index(net)

    def bus_of(net, row):
        return bus_centre[bus_index(net, row)]

    # ROWS
    bars = max(len(row[2]) for row in rows)
    rails = {}
    drawn = []
    for row_index, (gates, nets, bar_nets, *short) in enumerate(rows):
        short = short[0] if short else ()
        lengths = finger_lengths(kit, length, len(gates), short)
        if row_index == 0:
            canvas.trans = kdb.Trans()
            to_local = lambda y: y
        else:
            canvas.trans = kdb.Trans(kdb.Trans.M0, kdb.Vector(0, lower_row))
            to_local = lambda y: lower_row - y
        ends = [min(to_local(y) for y in centred(kit, bus_of(net, row_index), via)) - via_end for net in nets]
        row = mos_row(canvas, device, width, lengths, gates, ends, bars)
        drawn.append(row)

        # gate rails on met1 over the bars, through cuts where the bars are local interconnect
        cut = met1_cut(kit)
        size, cut_end = nm(kit, f"{cut}_size"), nm(kit, f"met1_enclose_{cut}_end")
        for bar, net in bar_nets.items():
            y = row.bar_y[bar]
            left, right = row.bar_span[bar]
            if has_local(kit):
                for x, gate in zip(row.finger_x, gates):
                    if gate == bar:
                        canvas.column(cut, x, size, y, y + size)
            reach = nm(kit, f"met1_enclose_{cut}")
            left = centred(kit, left, size)[0] - reach
            right = centred(kit, right, size)[1] + reach
            rails.setdefault(net, []).append(canvas.placed(kdb.Box(left, y - cut_end, right, y + size + cut_end)))

        # source and drain vias onto the buses
        canvas.trans = kdb.Trans()
        for x, net in zip(row.terminal_x, nets):
            canvas.column("via1", x, via, *centred(kit, bus_of(net, row_index), via))
    canvas.trans = kdb.Trans()

    # SIDE COLUMNS
    # a join column's via sits beside the end terminal's via on the same bus when there are no dummies
    first_x, last_x = drawn[0].terminal_x[0], drawn[0].terminal_x[-1]
    column = max(strip + space, via + nm(kit, "via1_space"))
    side_x = {}
    for index, net in enumerate((*joins, *gate_nets)):
        slot = index // 2 + 1
        side_x[net] = first_x - slot * column if index % 2 == 0 else last_x + slot * column
    bus_span = {net: [centred(kit, first_x, strip)[0], centred(kit, last_x, strip)[1]] for net in order}

    for net in gate_nets:
        boxes = rails[net]
        left, right = centred(kit, side_x[net], strip)
        for box in boxes:
            canvas.box("met1", min(box.left, left), box.bottom, max(box.right, right), box.top)
        bottom = min(box.bottom for box in boxes)
        top = max(box.top for box in boxes)
        canvas.pin(net, "met1", left, bottom, right, top)

    if len(rows) == 2:
        for net in joins:
            x = side_x[net]
            upper, lower = centred(kit, bus_of(net, 0), via), centred(kit, bus_of(net, 1), via)
            for y0, y1 in (upper, lower):
                canvas.column("via1", x, via, y0, y1)
            canvas.column("met1", x, strip, lower[0] - via_end, upper[1] + via_end)
            span = bus_span[net]
            left, right = centred(kit, x, strip)
            span[0], span[1] = min(span[0], left), max(span[1], right)

    for net in dict.fromkeys(order):
        left, right = bus_span[net]
        for index, name in enumerate(order):
            if name == net:
                canvas.box("met2", left, bus_top[index] - bus, right, bus_top[index])
        top = bus_top[bus_index(net, 0)]
        canvas.pin(net, "met2", left, top - bus, right, top)
    return drawn
