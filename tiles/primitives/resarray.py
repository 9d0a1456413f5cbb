import math
import re
from dataclasses import dataclass

import klayout.db as kdb

from tiles.kits import KitError
from tiles.primitives.draw import ParameterError, check_grid, cut_row, has_local, landing, met1_cut, new_canvas, nm, size_tag, snap
from tiles.primitives.guardring import ring_around
from tiles.primitives.placement import centred_row
from tiles.primitives.routing import bus_width_min

CONNECTION = re.compile(r"^(?:1|([1-9][0-9]*)([sp]))$")
DUMMY_NETS = ("b", "b")

# TRACK WIDTH
TRACK_SHARE = 0.0025         # most that two resistors' wiring may differ by, half the ratio row
TRACK_WIDTH_NAMED = 0.5      # an explicit track this wide adds nothing to the cell's name
TRACK_WIDTH_LEAST = 0.5      # narrowest chosen track
# Widest track. Past 4 um the heads' met1 across the nearer tracks takes back most of what a
# wider track saves along the row, and a unit that needs more is better made longer.
TRACK_WIDTH_MOST = 4.0


@dataclass(frozen=True)
class ResArray:
    width: float         # unit width, um
    length: float        # unit body between the heads, um
    resistors: tuple     # connection list, one entry a resistor: "1", "Ns" (N units in series) or "Np"
    dummies: int = 1     # units at each end, tied to b
    track_width: float = None  # met2 tracks that join the heads, um; None to choose from the unit

    ring = "p"           # the substrate under the bodies

    @property
    def name(self):
        name = f"resarray_w{size_tag(self.width)}_l{size_tag(self.length)}_c{'_'.join(self.resistors)}"
        if self.dummies != ResArray.dummies:
            name += f"_d{self.dummies}"
        if self.track_width is None:
            name += "_tc"
        elif self.track_width != TRACK_WIDTH_NAMED:
            name += f"_t{size_tag(self.track_width)}"
        return name

    @property
    def ports(self):
        return (*(f"r{index}{end}" for index in range(len(self.resistors)) for end in "ab"), "b")

    def connections(self):
        """(units, 's' or 'p') of each resistor."""
        found = []
        for entry in self.resistors:
            match = CONNECTION.match(entry) if isinstance(entry, str) else None
            if not match:
                raise ParameterError(f"{self.where()}: connection {entry!r} is not 1, Ns or Np "
                                     f"(N units in series or in parallel)")
            found.append((int(match.group(1)), match.group(2)) if match.group(1) else (1, "s"))
        return found

    def value(self, index):
        """Resistance of one resistor in units."""
        units, how = self.connections()[index]
        return units if how == "s" else 1 / units

    def where(self):
        return f"resarray w={self.width} l={self.length} resistors={self.resistors}"

    def check(self, kit):
        where = self.where()
        if kit.resistor_widths:
            if not any(abs(self.width - width) < 1e-9 for width in kit.resistor_widths):
                widths = ", ".join(f"{width:g}" for width in kit.resistor_widths)
                raise ParameterError(f"{where}: width {self.width} um is not one of the kit's resistor "
                                     f"widths ({widths} um)")
        elif self.width < kit.resistor_width_min:
            raise ParameterError(f"{where}: width under the kit's minimum {kit.resistor_width_min} um")
        if self.length < kit.resistor_length_min:
            raise ParameterError(f"{where}: length under the kit's minimum {kit.resistor_length_min} um")
        check_grid(kit, where, self.width, self.length)
        if not self.resistors:
            raise ParameterError(f"{where}: the connection list is empty, it needs at least one resistor")
        counts = [units for units, _ in self.connections()]
        if sum(count % 2 for count in counts) > 1:
            raise ParameterError(f"{where}: only one resistor may use an odd number of units, because only "
                                 f"one can take the middle of the row")
        if not 0 <= self.dummies <= 4:
            raise ParameterError(f"{where}: dummies must be 0 to 4 at each end")
        self.track(kit)

    def track(self, kit):
        """Width of the drawn tracks in um: the given one, or the narrowest that the unit needs."""
        where = self.where()
        needed, ohms = track_width_needed(kit, self)
        share = f"{TRACK_SHARE * 100:g} %"
        if needed is None:
            raise ParameterError(f"{where}: no track up to {TRACK_WIDTH_MOST:g} um keeps the resistors' wiring "
                                 f"within {share} of each other on units of {ohms:.4g} ohm; lengthen the unit")
        if self.track_width is None:
            if needed >= TRACK_WIDTH_LEAST:
                return needed
            return track_width_needed(kit, self, TRACK_WIDTH_LEAST)[0] or needed
        width = self.track_width
        if isinstance(width, bool) or not isinstance(width, (int, float)):
            raise ParameterError(f"{where}: track width {width!r} is not a number of um")
        check_grid(kit, where, width)
        if width < bus_width_min(kit):
            raise ParameterError(f"{where}: track width {width} um under {bus_width_min(kit)} um, "
                                 f"the narrowest met2 that encloses a via1 at its end")
        if width > TRACK_WIDTH_MOST:
            raise ParameterError(f"{where}: track width {width} um over the {TRACK_WIDTH_MOST:g} um limit")
        spread = wiring_spread(kit, self, width)
        if spread > TRACK_SHARE and width < needed:
            raise ParameterError(f"{where}: track width {width} um under {needed:g} um, the narrowest at which "
                                 f"the resistors' wiring stays within {share} of each other on units of "
                                 f"{ohms:.4g} ohm")
        if spread > TRACK_SHARE:
            raise ParameterError(f"{where}: track width {width} um sets the resistors' wiring "
                                 f"{spread * 100:.4f} % apart, over {share}, as the heads' met1 runs out across "
                                 f"the nearer tracks; a narrower track serves, from {needed:g} um")
        return width

    def unit_nets(self):
        """(bottom, top) net of each unit along the row, dummies included, as drawn before the row
        is turned upright.

        A series resistor's units are chained from left to right, turning at the top and
        the bottom in turn. Its inner nodes are r<k>_<j>.
        """
        connections = self.connections()
        order = centred_row([units for units, _ in connections])
        seen = [0] * len(connections)
        nets = [DUMMY_NETS] * self.dummies
        for resistor in order:
            units, how = connections[resistor]
            step = seen[resistor]
            seen[resistor] += 1
            ends = [f"r{resistor}a", *(f"r{resistor}_{node}" for node in range(1, units)), f"r{resistor}b"]
            if how == "p" or units == 1:
                nets.append((f"r{resistor}b", f"r{resistor}a"))
            elif step % 2 == 0:
                nets.append((ends[step + 1], ends[step]))
            else:
                nets.append((ends[step], ends[step + 1]))
        return nets + [DUMMY_NETS] * self.dummies


# TRACK ESTIMATE

def kit_value(kit, rule):
    try:
        return getattr(kit, rule)
    except AttributeError:
        raise KitError(f"kit {kit.name} gives no {rule.upper()}, which the resistor array's tracks need") from None


def kit_ohms(kit, rule, width):
    """A resistance from the kit's table, given once or for each resistor width."""
    value = kit_value(kit, rule)
    if isinstance(value, dict):
        found = [ohms for key, ohms in value.items() if abs(key - width) < 1e-9]
        if not found:
            raise KitError(f"kit {kit.name} gives no {rule.upper()} for the {width} um resistor")
        value = found[0]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise KitError(f"kit {kit.name}: {rule.upper()} is {value!r}, not a positive number of ohms")
    return float(value)


def unit_ohms(kit, width, length):
    """Estimated resistance of one unit: the body's squares at the sheet resistance, and the heads
    where the kit gives them."""
    ohms = kit_ohms(kit, "resistor_sheet", width) * length / width
    if kit_value(kit, "resistor_heads") is not None:
        ohms += kit_ohms(kit, "resistor_heads", width) / width
    return ohms


def track_lengths(kit, spec):
    """Length of met2 (um) that each resistor's tracks add, counted against one unit.

    A series resistor's current runs the whole of each inner node's track, and its N units
    share the sum. A parallel pair is fed from the middle of its track, so each end adds a
    quarter of the distance between the units, and both ends add half of it to half a unit.
    More units in parallel add less than their outermost pair would.
    """
    pitch = unit_pitch(kit, kit.nm(spec.width)) / 1000
    spans = {}
    for end in (0, 1):
        places = {}
        for index, unit in enumerate(spec.unit_nets()):
            places.setdefault(unit[end], []).append(index)
        for net, found in places.items():
            spans[net] = max(spans.get(net, 0.0), (max(found) - min(found)) * pitch)
    lengths = []
    for resistor, (units, how) in enumerate(spec.connections()):
        if how == "p":
            lengths.append(spans[f"r{resistor}a"])
        else:
            lengths.append(sum(spans[f"r{resistor}_{node}"] for node in range(1, units)) / units)
    return lengths


def tracks_crossed(spec):
    """Tracks that each resistor's heads cross on met1 to reach their own, the two heads of a
    unit together, over its units. The tracks at each end are in the order that wire_heads
    draws them, the first next to the row."""
    nets = spec.unit_nets()
    order = {}
    for end in (0, 1):
        at_end = [net for net in dict.fromkeys(unit[end] for unit in nets) if net != "b"]
        order.update({(end, net): index for index, net in enumerate(at_end)})
    crossed = []
    for resistor in range(len(spec.resistors)):
        units = [unit for unit in nets if re.match(rf"r{resistor}(?:[ab]|_\d+)$", unit[0])]
        crossed.append(sum(order[(end, unit[end])] for unit in units for end in (0, 1)) / len(units))
    return crossed


def wiring_terms(kit, spec):
    """Each resistor's wiring against its value: (along the tracks, in um of track width; across
    the nearer tracks on the heads' met1, for each um of track pitch)."""
    ohms = unit_ohms(kit, spec.width, spec.length)
    left, right, _ = head_metal(kit, kit.nm(spec.width))
    track = kit_ohms(kit, "met2_sheet", spec.width) / ohms
    head = kit_ohms(kit, "met1_sheet", spec.width) / ((right - left) / 1000) / ohms
    return [(track * length, head * crossed)
            for length, crossed in zip(track_lengths(kit, spec), tracks_crossed(spec))]


def wiring(kit, spec, width, terms=None):
    """What its wiring adds to each resistor with tracks `width` um wide, as a share of it."""
    wide = kit.nm(width) > nm(kit, "met2_wide_width")
    pitch = width + (kit.met2_wide_space if wide else kit.met2_space)
    return [along / width + across * pitch for along, across in terms or wiring_terms(kit, spec)]


def wiring_spread(kit, spec, width, terms=None):
    """Largest difference between two resistors' wiring, as a share of a resistor."""
    found = wiring(kit, spec, width, terms)
    return max(found) - min(found)


def track_width_needed(kit, spec, least=None):
    """(narrowest met2 track in um on the grid, from `least` or the narrowest bus up to
    TRACK_WIDTH_MOST, at which no two resistors' wiring differs by more than TRACK_SHARE,
    None where no track does; the unit's estimated ohms)."""
    terms = wiring_terms(kit, spec)
    for width in range(kit.nm(least or bus_width_min(kit)), kit.nm(TRACK_WIDTH_MOST) + 1, kit.nm(kit.grid)):
        if wiring_spread(kit, spec, width / 1000, terms) <= TRACK_SHARE:
            return width / 1000, unit_ohms(kit, spec.width, spec.length)
    return None, unit_ohms(kit, spec.width, spec.length)


# NETLIST

def resarray_netlist(kit, spec):
    spec.check(kit)
    model = kit.resistor_model.format(width=size_tag(spec.width))
    sizes = {"w": spec.width, "l": spec.length}
    size = " ".join(f"{name}={sizes[name]:g}{kit.size_unit}" for name in kit.resistor_sizes)
    lines = [f".subckt {spec.name} {' '.join(spec.ports)}"]
    for index, (bottom, top) in enumerate(spec.unit_nets()):
        letter = "D" if (bottom, top) == DUMMY_NETS else "R"
        lines.append(f"X{letter}{index} {top} {bottom} b {model} {size}")
    lines.append(f".ends {spec.name}")
    return "\n".join(lines) + "\n"


# LAYOUT

def resarray(kit, spec):
    spec.check(kit)
    canvas = new_canvas(kit, spec.name)
    nets = spec.unit_nets()
    heads = draw_units(canvas, spec.width, spec.length, len(nets))
    tracks = wire_heads(canvas, nets, heads, spec.track(kit))
    inner = ring_around(canvas, spec.ring, "b", keep=clearances(kit, heads), devices=False)
    tie_dummies(canvas, nets, heads, inner)
    for net in spec.ports[:-1]:
        box = tracks[net]
        canvas.pin(net, "met2", box.left, box.bottom, box.right, box.top)

    # Turned upright, because Magic's resistance extraction of a row drawn across gives every
    # lower head on SKY130 a lump of li some 14 ohm um over its width larger than the upper
    # one's, which sets units in series apart from lone units (1.2 % on 1.41 x 0.51 um units).
    # Upright, both heads of a unit get the same.
    canvas.cell.transform(kdb.Trans(kdb.Trans.R90))
    return canvas.layout, canvas.cell


def span(edge, outward, near, far):
    """A y range from near to far beyond a body end at `edge`, going `outward` (+1 up, -1 down)."""
    return sorted((edge + outward * near, edge + outward * far))


def head_cuts(kit, width):
    """x spans of a head's contacts from the body's left side: slots of a fixed size, or one bar."""
    enclose = nm(kit, "poly_enclose_resistor_cut")
    if kit.resistor_cut_width is None:
        return [(enclose, width - enclose)]
    size, space = nm(kit, "resistor_cut_width"), nm(kit, "resistor_cut_space")
    return [(x, x + size) for x in cut_row(kit, enclose, width - enclose, size, space)]


def head_metal(kit, width):
    """x span of a head's met1 from the body's left side, and the columns of the cut under it
    where contacts land on local interconnect."""
    if not has_local(kit):
        cuts = head_cuts(kit, width)
        reach = nm(kit, "met1_enclose_resistor_cut")
        return cuts[0][0] - reach, cuts[-1][1] + reach, []
    cut = met1_cut(kit)
    size, space, reach = nm(kit, f"{cut}_size"), nm(kit, f"{cut}_space"), nm(kit, f"met1_enclose_{cut}_end")
    columns = cut_row(kit, reach, width - reach, size, space)
    return columns[0] - reach, columns[-1] + size + reach, columns


def metal_space(kit, width):
    """met1 spacing beside a wire `width` nm wide."""
    return nm(kit, "met1_wide_space") if width > nm(kit, "met1_wide_width") else nm(kit, "met1_space")


def unit_pitch(kit, width):
    left, right, _ = head_metal(kit, width)
    gaps = [nm(kit, "resistor_space"), metal_space(kit, right - left) - left - (width - right)]
    if has_local(kit):
        gaps.append(nm(kit, f"{landing(kit)}_space"))
    return width + max(gaps)


def draw_head(canvas, left, width, edge, outward):
    """Poly head, contacts and metal at one end of a body. Returns the met1 box."""
    kit = canvas.kit
    gap, length = nm(kit, "resistor_cut_gap"), nm(kit, "resistor_cut_length")
    head = gap + length + nm(kit, "poly_enclose_resistor_cut")
    poly_y = span(edge, outward, 0, head)
    canvas.box("poly", left, poly_y[0], left + width, poly_y[1])
    cut_y = span(edge, outward, gap, gap + length)
    for x0, x1 in head_cuts(kit, width):
        canvas.box("cont", left + x0, cut_y[0], left + x1, cut_y[1])

    metal_left, metal_right, columns = head_metal(kit, width)
    if not has_local(kit):
        reach = nm(kit, "met1_enclose_resistor_cut")
        return canvas.box("met1", left + metal_left, cut_y[0] - reach, left + metal_right, cut_y[1] + reach)

    # local interconnect over the whole head, cuts up to met1
    land_y = span(edge, outward, -nm(kit, "landing_over_resistor_body"), head)
    canvas.box(landing(kit), left, land_y[0], left + width, land_y[1])
    cut = met1_cut(kit)
    size, space, reach = nm(kit, f"{cut}_size"), nm(kit, f"{cut}_space"), nm(kit, f"met1_enclose_{cut}_end")
    rows = cut_row(kit, land_y[0] + reach, land_y[1] - reach, size, space)
    for x in columns:
        for y in rows:
            canvas.box(cut, left + x, y, left + x + size, y + size)
    return canvas.box("met1", left + metal_left, rows[0] - reach, left + metal_right, rows[-1] + size + reach)


def draw_units(canvas, width, length, count):
    """`count` bodies side by side from x=0, from y=0 to y=length, with their heads, and one
    implant and marker outline over the row. Returns each unit's (bottom, top) met1 boxes."""
    kit = canvas.kit
    width, length = kit.nm(width), kit.nm(length)
    pitch = unit_pitch(kit, width)
    heads = []
    for index in range(count):
        left = index * pitch
        for name in kit.resistor_body_layers:
            canvas.box(name, left, 0, left + width, length)
        heads.append((draw_head(canvas, left, width, 0, -1), draw_head(canvas, left, width, length, 1)))

    # IMPLANT AND MARKERS
    poly = kdb.Box()
    for name in {"poly", *kit.resistor_body_layers}:
        poly += canvas.cell.bbox(canvas.layer(name))
    implant = nm(kit, "resistor_implant_enclose")
    canvas.box("pimplant", *corners(poly.enlarged(implant, implant)))
    if "npc" in kit.layers:
        npc = nm(kit, "resistor_npc_enclose")
        canvas.box("npc", *corners(poly.enlarged(npc, npc)))
    if "resistor_marker" in kit.layers:
        enclose = nm(kit, "resistor_marker_enclose")
        marker = poly.enlarged(enclose, enclose)
        # grown evenly on the grid, so an odd shortfall gets one more grid step
        short = max(0, nm(kit, "resistor_marker_width") - marker.width())
        grow = snap(kit, (short + 1) // 2)
        canvas.box("resistor_marker", *corners(marker.enlarged(grow, 0)))
    if "salicide_block" in kit.layers:
        over = nm(kit, "resistor_salicide_block_enclose")
        canvas.box("salicide_block", poly.left - over, 0, poly.right + over, length)
        canvas.box("extension_block", *corners(poly.enlarged(implant, implant)))
    return heads


def corners(box):
    return box.left, box.bottom, box.right, box.top


# WIRING

def wire_heads(canvas, nets, heads, track_width):
    """Every net but b gets a met2 track beyond its end of the row, the ports included, so that
    every unit reaches its net through the same via array and the ratios keep their wiring.

    Each head's met1 runs out to its track. Returns each net's track, which carries its label.
    """
    kit = canvas.kit
    via = nm(kit, "via1_size")
    via_side, via_end = nm(kit, "met1_enclose_via1"), nm(kit, "met2_enclose_via1_end")
    track = snap(kit, kit.nm(track_width))
    wide = track > nm(kit, "met2_wide_width")
    track_space = nm(kit, "met2_wide_space") if wide else nm(kit, "met2_space")
    tracks = {}
    for end, outward in ((0, -1), (1, 1)):
        at_end = [unit[end] for unit in nets]
        if outward > 0:
            edge = max(head[end].top for head in heads)
        else:
            edge = min(head[end].bottom for head in heads)
        for index, net in enumerate(net for net in dict.fromkeys(at_end) if net != "b"):
            near = index * (track + track_space)
            track_y = span(edge, outward, near, near + track)
            members = [head[end] for unit, head in zip(nets, heads) if unit[end] == net]
            for box in members:
                reach = span(edge, outward, 0, near + track)
                canvas.box("met1", box.left, min(box.bottom, reach[0]), box.right, max(box.top, reach[1]))
                for x, y in via_array(kit, box.left + via_side, box.right - via_side,
                                      track_y[0] + via_end, track_y[1] - via_end):
                    canvas.box("via1", x, y, x + via, y + via)
            box = kdb.Box(members[0].left, track_y[0], members[-1].right, track_y[1])
            # a lone head's track keeps the met2 area
            short = -(-int(kit.met2_area * 1e6) // track) - box.width()
            if short > 0:
                box = box.enlarged(snap(kit, (short + 1) // 2), 0)
            tracks[net] = canvas.box("met2", *corners(box))
    return tracks


def via_array(kit, x0, x1, y0, y1):
    """Lower left corners of the via1 that fit in a box. The rows stop at the kit's limit, so
    that the vias of neighbouring heads on one track never make an array that needs a wider
    spacing."""
    size, space = nm(kit, "via1_size"), nm(kit, "via1_space")
    rows = cut_row(kit, y0, y1, size, space)
    if kit.via1_rows_max and len(rows) > kit.via1_rows_max:
        first = (len(rows) - kit.via1_rows_max) // 2
        rows = rows[first:first + kit.via1_rows_max]
    return [(x, y) for x in cut_row(kit, x0, x1, size, space) for y in rows]


def tie_dummies(canvas, nets, heads, inner):
    """Dummy heads run out sideways on met1 into the ring's met1."""
    reach = nm(canvas.kit, "tap_ring_width") // 2
    middle = len(nets) / 2
    for index, (unit, head) in enumerate(zip(nets, heads)):
        if unit != DUMMY_NETS:
            continue
        for box in head:
            if index < middle:
                canvas.box("met1", inner.left - reach, box.bottom, box.right, box.top)
            else:
                canvas.box("met1", box.left, box.bottom, inner.right + reach, box.top)


# GUARD RING

def clearances(kit, heads):
    """What the ring's inner edge must clear besides the usual content: the bodies keep their
    distance to tap, the implants theirs to the ring's implant, and wide heads the wide spacing."""
    ring_implant = nm(kit, "implant_enclose_diff")
    head_width = max(box.width() for pair in heads for box in pair)
    implant_space = nm(kit, "resistor_implant_space") + ring_implant
    keep = [
        (("poly", *kit.resistor_body_layers), nm(kit, "resistor_tap_space")),
        (("pimplant",), implant_space),
        (("met1",), metal_space(kit, head_width)),
    ]
    if "salicide_block" in kit.layers:
        over = nm(kit, "resistor_salicide_block_enclose")
        keep += [(("salicide_block",), nm(kit, "resistor_tap_space") - over),
                 (("extension_block",), implant_space)]
    return keep
