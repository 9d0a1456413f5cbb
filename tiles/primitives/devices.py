from tiles.primitives.draw import centred, cut_row, has_local, landing, met1_cut, nm, snap, snap_down

IMPLANTS = {"nmos": "nimplant", "pmos": "pimplant"}
DUMMY = "dummy"


class MosRow:
    """Geometry of a drawn row, in the row's own frame (diffusion from y=0 to y=width)."""

    def __init__(self):
        self.terminal_x = []
        self.finger_x = []
        self.strip_top = 0
        self.strip_width = 0
        self.bar_y = []
        self.bar_span = {}
        self.diff = None


def multiplier(kit, count):
    """m=count, and on a kit whose mismatch scales with mult, mult=count as well."""
    return f"m={count} mult={count}" if kit.mismatch_mult else f"m={count}"


def terminal_width(kit, length):
    """Width in nm of a source or drain terminal beside a gate of `length` nm."""
    cont = nm(kit, "cont_size")
    head = max(length, cont + 2 * nm(kit, "poly_enclose_cont"))
    strip = strip_width(kit)
    terminal = max(
        cont + 2 * nm(kit, "cont_gate_space"),
        head + nm(kit, "poly_space") - length,
        strip + nm(kit, "met1_space") - length,
        nm(kit, "diff_extend_poly"),
    )
    step = 2 * kit.nm(kit.grid)   # even, so that every terminal's centre is on the grid
    return -(-terminal // step) * step


def strip_width(kit):
    cut = met1_cut(kit)
    return max(
        nm(kit, f"{cut}_size") + 2 * nm(kit, f"met1_enclose_{cut}"),
        nm(kit, "via1_size") + 2 * nm(kit, "met1_enclose_via1"),
    )


def mos_row(canvas, device, width, lengths, gates, strip_ends, bars=2):
    """Fingers with shared diffusion, gate contacts on `bars` bars above, source and drain
    straps on met1 running down to the y that strip_ends gives for each terminal.

    lengths: gate length of each finger in nm. Every terminal takes the width that the shortest
    finger needs, so it holds the rules beside any finger of the row.

    Contacts land on the kit's landing layer (li, or met1 where the kit has no local
    interconnect); the bars are drawn on it and the gate rails on met1 meet them.
    gates: per finger, the index of its gate bar (0 is nearest the diffusion) or DUMMY.
    A dummy's gate is tied to the terminal that dummy_ties gives it, which must be on the
    dummy's own net.
    """
    kit = canvas.kit
    row = MosRow()
    terminal = max(terminal_width(kit, length) for length in set(lengths))
    fingers = len(gates)
    lefts = [terminal]
    for length in lengths[:-1]:
        lefts.append(lefts[-1] + length + terminal)
    land = landing(kit)
    local = has_local(kit)
    cont, cont_space = nm(kit, "cont_size"), nm(kit, "cont_space")
    column = max(cont, nm(kit, f"{land}_width"))
    land_end = nm(kit, f"{land}_enclose_cont_end")
    cut = met1_cut(kit)
    cut_end = nm(kit, f"met1_enclose_{cut}_end")

    # DIFFUSION AND IMPLANT
    right = lefts[-1] + lengths[-1] + terminal
    row.diff = canvas.box("diff", 0, 0, right, width)
    # the implant also reaches past the gates' ends, beyond the diffusion's top and bottom
    implant = nm(kit, "implant_enclose_diff")
    over_gate = max(implant, nm(kit, "implant_enclose_gate"))
    if IMPLANTS[device] in kit.layers:
        canvas.box(IMPLANTS[device], -implant, -over_gate, right + implant, width + over_gate)
    if device == "pmos":
        well = nm(kit, "nwell_enclose_pdiff")
        canvas.box("nwell", -well, -well, right + well, width + well)

    # SOURCE AND DRAIN CONTACTS
    row.terminal_x = [left - terminal // 2 for left in lefts] + [right - terminal // 2]
    end = nm(kit, "diff_enclose_cont_end")
    cont_y = cut_row(kit, end, width - end, cont, cont_space)
    land_bottom = cont_y[0] - land_end
    land_top = cont_y[-1] + cont + land_end
    row.strip_width = strip_width(kit)
    if local:
        # a landing column of its own keeps its area; on met1 the strip joins it
        land_length = snap(kit, int(getattr(kit, f"{land}_area") / getattr(kit, f"{land}_width") * 1e3) + 1)
        if land_top - land_bottom < land_length:
            grow = snap(kit, (land_length - (land_top - land_bottom) + 1) // 2)
            land_bottom, land_top = land_bottom - grow, land_top + grow
        cut_y = cut_row(kit, land_bottom, land_top, nm(kit, f"{cut}_size"), nm(kit, f"{cut}_space"))
        row.strip_top = cut_y[-1] + nm(kit, f"{cut}_size") + cut_end
    else:
        cut_y = []
        row.strip_top = land_top
    for index, x in enumerate(row.terminal_x):
        for y in cont_y:
            canvas.column("cont", x, cont, y, y + cont)
        canvas.column(land, x, column, land_bottom, land_top)
        for y in cut_y:
            canvas.column(cut, x, nm(kit, f"{cut}_size"), y, y + nm(kit, f"{cut}_size"))
        canvas.column("met1", x, row.strip_width, strip_ends[index], row.strip_top)

    # GATE BARS
    # A bar's met1 rail reaches met1_enclose_{cut}_end under it and must clear the strips' tops.
    # Without local interconnect, a dummy's tie to its diffusion is met1 and would cross the
    # rails, so dummies take a contact level of their own under the bars.
    bar_height = cont + 2 * land_end
    bar_space = nm(kit, f"{land}_space")
    first = max(
        width + nm(kit, "poly_cont_diff_space"),
        width + nm(kit, "poly_cont_pimplant_space") + over_gate,
        land_top + bar_space + land_end,
        row.strip_top + nm(kit, "met1_space") + cut_end,
    )
    first = snap(kit, first)
    dummy_y = first
    ties = dummy_ties(gates)
    inner = any(0 < tie < fingers for tie in ties.values())
    if ties and (inner or not local):
        first += bar_height + bar_space
    row.bar_y = [first + index * (bar_height + bar_space) for index in range(bars)]

    # FINGERS
    # A gate of an odd number of grid steps has its centre between grid points, so the
    # contact and the poly head go on the grid point left of it.
    head = cont + 2 * nm(kit, "poly_enclose_cont")
    head_end = nm(kit, "poly_enclose_cont_end")
    for index, (bar, left, length) in enumerate(zip(gates, lefts, lengths)):
        x = snap_down(kit, left + length / 2)
        row.finger_x.append(x)
        contact = dummy_y if bar == DUMMY else row.bar_y[bar]
        canvas.box("poly", left, -nm(kit, "poly_extend_diff"), left + length, contact + cont + head_end)
        if length >= head:
            canvas.box("poly", left, contact - head_end, left + length, contact + cont + head_end)
        else:
            canvas.column("poly", x, head, contact - head_end, contact + cont + head_end)
        canvas.column("cont", x, cont, contact, contact + cont)
        if bar != DUMMY:
            span = row.bar_span.setdefault(bar, [x, x])
            span[0], span[1] = min(span[0], x), max(span[1], x)
            continue

        # dummy gate to its tie terminal
        tie_x = row.terminal_x[ties[index]]
        canvas.column(land, tie_x, column, land_bottom, contact + cont + land_end)
        canvas.box(land, centred(kit, min(tie_x, x), column)[0], contact - land_end,
                   centred(kit, max(tie_x, x), column)[1], contact + cont + land_end)

    for bar, (left, right_x) in row.bar_span.items():
        y = row.bar_y[bar]
        canvas.box(land, centred(kit, left, column)[0], y - land_end, centred(kit, right_x, column)[1],
                   y + cont + land_end)

    # POLY CONTACT IMPLANT
    if "npc" in kit.layers:
        npc = nm(kit, "npc_enclose_poly_cont")
        canvas.box("npc", -npc, min(dummy_y, row.bar_y[0]) - npc, right + npc, row.bar_y[-1] + cont + npc)
    return row


def dummy_ties(gates):
    """Terminal that each dummy's gate is tied to, by finger. A run of dummies at a row's end
    ties to the end terminal, and a run inside the row to the terminal at its middle."""
    ties = {}
    index = 0
    while index < len(gates):
        if gates[index] != DUMMY:
            index += 1
            continue
        end = index
        while end + 1 < len(gates) and gates[end + 1] == DUMMY:
            end += 1
        if index == 0:
            tie = 0
        elif end == len(gates) - 1:
            tie = len(gates)
        else:
            tie = (index + end + 1) // 2
        ties.update({finger: tie for finger in range(index, end + 1)})
        index = end + 1
    return ties


# SOURCE AND DRAIN JUNCTIONS

AREA_UNITS = {"": "", "u": "p"}   # by the kit's size unit, um^2 as the models read them


def row_junctions(kit, width, lengths, nets):
    """Junction of each finger of a row on its left and right terminal, as (net, area in nm^2,
    perimeter in nm). A terminal is terminal_width wide, as mos_row draws it, and its area and
    full perimeter are shared equally among the fingers beside it, as Magic extracts them.

    Magic extracts a finger whose two terminals are on one net (a dummy on s, a neutraliser)
    with its left terminal alone and writes 0 for the other, so its right share is 0 here too.

    width: finger width in nm; lengths: gate length of each finger in nm; nets: net of each
    terminal, one more than the fingers.
    """
    if len(nets) != len(lengths) + 1:
        raise ValueError(f"{len(lengths)} fingers need {len(lengths) + 1} terminal nets, not {len(nets)}")
    terminal = max(terminal_width(kit, length) for length in set(lengths))
    beside = [1] + [2] * (len(lengths) - 1) + [1]
    shares = [(net, terminal * width / count, 2 * (terminal + width) / count) for net, count in zip(nets, beside)]
    fingers = []
    for index in range(len(lengths)):
        left, right = shares[index], shares[index + 1]
        fingers.append((left, (right[0], 0.0, 0.0) if right[0] == left[0] else right))
    return fingers


def finger_drain(sides):
    """The net of a finger's junctions that is not s, or s where both are."""
    drains = {sides[0][0], sides[1][0]} - {"s"}
    return drains.pop() if drains else "s"


def junction_sizes(kit, fingers, drain):
    """ad, as, pd and ps of a netlist line that stands for `fingers` (their row_junctions), each
    the average over the fingers, so that m times the value is the line's total. The terminal on
    `drain` is the drain; a finger with both terminals on it takes its left one as the drain.

    Note that SG13G2's models compute all four from w and ng when as is 0, as it is on a line of
    such fingers; Magic's extraction of the same fingers writes as=0 as well."""
    if not fingers:
        raise ValueError(f"no finger on drain {drain}")
    totals = [0.0, 0.0, 0.0, 0.0]   # drain area, source area, drain and source perimeter
    for left, right in fingers:
        if drain not in (left[0], right[0]):
            raise ValueError(f"a finger on {left[0]} and {right[0]} has no terminal on drain {drain}")
        on_drain, on_source = (left, right) if left[0] == drain else (right, left)
        for index, value in enumerate((on_drain[1], on_source[1], on_drain[2], on_source[2])):
            totals[index] += value
    count = len(fingers)
    areas = [size(total / count / 1e6, AREA_UNITS[kit.size_unit]) for total in totals[:2]]
    perimeters = [size(total / count / 1e3, kit.size_unit) for total in totals[2:]]
    return f"ad={areas[0]} as={areas[1]} pd={perimeters[0]} ps={perimeters[1]}"


def size(value, unit):
    return f"{value:.6g}{unit}" if value else "0"
