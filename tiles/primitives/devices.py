import klayout.db as kdb

from tiles.primitives.draw import centred, cut_row, nm, snap, snap_down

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
        self.extent = None


def row_pitch(kit, length):
    """Terminal width and finger pitch for a gate length, both in nm."""
    licon = nm(kit, "licon_size")
    head = max(length, licon + 2 * nm(kit, "poly_enclose_licon"))
    strip = strip_width(kit)
    terminal = max(
        licon + 2 * nm(kit, "licon_gate_space"),
        head + nm(kit, "poly_space") - length,
        strip + nm(kit, "met1_space") - length,
        nm(kit, "diff_extend_poly"),
    )
    step = 2 * kit.nm(kit.grid)   # even, so that every terminal's centre is on the grid
    terminal = -(-terminal // step) * step
    return terminal, terminal + length


def strip_width(kit):
    return max(
        nm(kit, "mcon_size") + 2 * nm(kit, "met1_enclose_mcon"),
        nm(kit, "via1_size") + 2 * nm(kit, "met1_enclose_via1"),
    )


def mos_row(canvas, device, width, length, gates, strip_ends, bars=2):
    """Fingers with shared diffusion, gate contacts on `bars` li bars above, source and
    drain straps on met1 running down to the y that strip_ends gives for each terminal.

    gates: per finger, the index of its gate bar (0 is nearest the diffusion) or DUMMY.
    A dummy's gate is tied to its outer diffusion, which must be the row's end terminal.
    """
    kit = canvas.kit
    row = MosRow()
    terminal, pitch = row_pitch(kit, length)
    fingers = len(gates)
    licon, licon_space = nm(kit, "licon_size"), nm(kit, "licon_space")
    mcon, mcon_space = nm(kit, "mcon_size"), nm(kit, "mcon_space")
    li_end = nm(kit, "li_enclose_licon_end")

    # DIFFUSION AND IMPLANT
    right = fingers * pitch + terminal
    row.diff = canvas.box("diff", 0, 0, right, width)
    implant = nm(kit, "implant_enclose_diff")
    canvas.box(IMPLANTS[device], -implant, -implant, right + implant, width + implant)
    if device == "pmos":
        well = nm(kit, "nwell_enclose_pdiff")
        canvas.box("nwell", -well, -well, right + well, width + well)

    # SOURCE AND DRAIN CONTACTS
    row.terminal_x = [index * pitch + terminal // 2 for index in range(fingers + 1)]
    end = nm(kit, "diff_enclose_licon_end")
    licon_y = cut_row(kit, end, width - end, licon, licon_space)
    li_bottom = licon_y[0] - li_end
    li_top = licon_y[-1] + licon + li_end
    li_length = snap(kit, int(kit.li_area / kit.li_width * 1e3) + 1)
    if li_top - li_bottom < li_length:
        grow = snap(kit, (li_length - (li_top - li_bottom) + 1) // 2)
        li_bottom, li_top = li_bottom - grow, li_top + grow
    mcon_y = cut_row(kit, li_bottom, li_top, mcon, mcon_space)
    row.strip_width = strip_width(kit)
    row.strip_top = mcon_y[-1] + mcon + nm(kit, "met1_enclose_mcon_end")
    for index, x in enumerate(row.terminal_x):
        for y in licon_y:
            canvas.column("licon", x, licon, y, y + licon)
        canvas.column("li", x, licon, li_bottom, li_top)
        for y in mcon_y:
            canvas.column("mcon", x, mcon, y, y + mcon)
        canvas.column("met1", x, row.strip_width, strip_ends[index], row.strip_top)

    # GATE BARS
    # A bar's met1 rail reaches met1_enclose_mcon_end under it and must clear the strips' tops.
    bar_height = licon + 2 * li_end
    first = max(
        width + nm(kit, "poly_licon_diff_space"),
        width + nm(kit, "poly_licon_pimplant_space") + implant,
        li_top + nm(kit, "li_space") + li_end,
        row.strip_top + nm(kit, "met1_space") + nm(kit, "met1_enclose_mcon_end"),
    )
    first = snap(kit, first)
    row.bar_y = [first + index * (bar_height + nm(kit, "li_space")) for index in range(bars)]

    # FINGERS
    # A gate of an odd number of grid steps has its centre between grid points, so the
    # contact and the poly head go on the grid point left of it.
    head = licon + 2 * nm(kit, "poly_enclose_licon")
    head_end = nm(kit, "poly_enclose_licon_end")
    for index, bar in enumerate(gates):
        left = index * pitch + terminal
        x = snap_down(kit, left + length / 2)
        row.finger_x.append(x)
        contact = row.bar_y[0] if bar == DUMMY else row.bar_y[bar]
        canvas.box("poly", left, -nm(kit, "poly_extend_diff"), left + length, contact + licon + head_end)
        if length >= head:
            canvas.box("poly", left, contact - head_end, left + length, contact + licon + head_end)
        else:
            canvas.column("poly", x, head, contact - head_end, contact + licon + head_end)
        canvas.column("licon", x, licon, contact, contact + licon)
        if bar != DUMMY:
            span = row.bar_span.setdefault(bar, [x, x])
            span[0], span[1] = min(span[0], x), max(span[1], x)
            continue

        # dummy gate to its outer diffusion
        outer = row.terminal_x[0] if index < fingers / 2 else row.terminal_x[-1]
        canvas.column("li", outer, licon, li_bottom, contact + licon + li_end)
        canvas.box("li", centred(kit, min(outer, x), licon)[0], contact - li_end,
                   centred(kit, max(outer, x), licon)[1], contact + licon + li_end)

    for bar, (left, right_x) in row.bar_span.items():
        y = row.bar_y[bar]
        canvas.box("li", centred(kit, left, licon)[0], y - li_end, centred(kit, right_x, licon)[1], y + licon + li_end)

    # POLY CONTACT IMPLANT
    npc = nm(kit, "npc_enclose_poly_licon")
    canvas.box("npc", -npc, row.bar_y[0] - npc, right + npc, row.bar_y[-1] + licon + npc)

    row.extent = kdb.Box(-nm(kit, "implant_enclose_diff"), min(strip_ends + [0]), right + implant,
                         row.bar_y[-1] + licon + max(npc, head_end))
    return row
