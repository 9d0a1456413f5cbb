import klayout.db as kdb

from tiles.primitives.draw import ParameterError, cut_row, landing, new_canvas, nm, size_tag, snap, snap_down

FLAVOURS = {
    "p": {"implant": "pimplant", "well": None},      # p tap in the substrate
    "n": {"implant": "nimplant", "well": "nwell"},   # n tap in an n-well
}
RING = {"nmos": "p", "pmos": "n"}                    # the ring around each device flavour


def guardring(kit, flavour, inner_width, inner_height, ring_width=None, net="b"):
    """A lone closed ring around an empty inner box, as a cell of its own."""
    name, width = ring_name(kit, flavour, inner_width, inner_height, ring_width)
    canvas = new_canvas(kit, name)
    inner = kdb.Box(0, 0, kit.nm(inner_width), kit.nm(inner_height))
    draw_ring(canvas, flavour, inner, net, width)
    return canvas.layout, canvas.cell


def guardring_netlist(kit, flavour, inner_width, inner_height, ring_width=None, net="b"):
    name, _ = ring_name(kit, flavour, inner_width, inner_height, ring_width)
    return f".subckt {name} {net}\n.ends {name}\n"


def ring_name(kit, flavour, inner_width, inner_height, ring_width):
    check_flavour(flavour)
    width = kit.tap_ring_width if ring_width is None else ring_width
    for value, what in ((inner_width, "inner width"), (inner_height, "inner height"), (width, "ring width")):
        if value <= 0:
            raise ParameterError(f"guardring: {what} must be positive, got {value}")
        if kit.nm(value) % kit.nm(kit.grid):
            raise ParameterError(f"guardring: {what} {value} um is off the {kit.grid} um grid")
    if width < kit.tap_ring_width:
        raise ParameterError(f"guardring: ring width {width} um under the kit's minimum {kit.tap_ring_width} um")
    if min(inner_width, inner_height) < inner_min(kit, width):
        raise ParameterError(f"guardring: inner box {inner_width} x {inner_height} um narrower than "
                             f"{inner_min(kit, width)} um, the spacing of the ring's tap and metal across its hole")
    if inner_width * inner_height < kit.ring_hole_area - 1e-9:
        raise ParameterError(f"guardring: inner box {inner_width} x {inner_height} um under "
                             f"{kit.ring_hole_area} um2, the smallest hole the kit allows in the ring")
    name = f"guardring_{flavour}_{size_tag(inner_width)}x{size_tag(inner_height)}_w{size_tag(width)}"
    return name, width


def inner_min(kit, ring_width=None):
    """Narrowest hole in um: the ring's tap, landing layer and met1 face themselves across
    it, and a ring wider than met1_wide_width keeps the wide metal spacing."""
    width = kit.tap_ring_width if ring_width is None else ring_width
    met1 = kit.met1_wide_space if width > kit.met1_wide_width else kit.met1_space
    return max(kit.diff_space, getattr(kit, f"{landing(kit)}_space"), met1)


def check_flavour(flavour):
    if flavour not in FLAVOURS:
        raise ParameterError(f"unknown ring flavour '{flavour}', expected one of {', '.join(FLAVOURS)}")


def ring_around(canvas, flavour, net, keep=(), devices=True):
    """The narrowest closed ring around everything drawn so far in the canvas's cell.

    keep: more (layers, distance in nm) that the ring's inner edge must clear. A cell
    without devices has no latch-up distance to hold.
    """
    kit = canvas.kit
    inner = ring_hole(canvas, keep)
    if devices and beyond_reach(kit, inner):
        raise ParameterError(f"{canvas.cell.name}: devices lie over {kit.latchup_tap_distance} um from the ring")
    draw_ring(canvas, flavour, inner, net)
    return inner


def ring_hole(canvas, keep=()):
    """Inner box (nm) of the narrowest closed ring around everything drawn so far in the
    canvas's cell, with keep as ring_around takes it."""
    kit = canvas.kit
    content = kdb.Box()
    for name in ("diff", "poly", landing(kit), "met1", "met2", "npc"):
        if name in kit.layers:
            content += canvas.extent(name)
    implant = nm(kit, "implant_enclose_diff")
    clearance = max(nm(kit, "tap_diff_space"), nm(kit, f"{landing(kit)}_space"), nm(kit, "met1_space"),
                    nm(kit, "poly_cont_pimplant_space") + implant, nm(kit, "implant_gate_space") + implant,
                    2 * implant)
    clearance = snap(kit, clearance)
    inner = content.enlarged(clearance, clearance)
    for names, distance in keep:
        for name in names:
            box = canvas.extent(name)
            if not box.empty():
                inner += box.enlarged(distance, distance)
    return kdb.Box(-snap(kit, -inner.left), -snap(kit, -inner.bottom), snap(kit, inner.right), snap(kit, inner.top))


def beyond_reach(kit, hole):
    """True when the middle of a ring's hole (nm box) lies the kit's latch-up tap distance
    or more from the ring, that is when both sides reach twice the distance."""
    if hole.empty():
        raise ValueError("an empty ring hole has no distance to the ring")
    return min(hole.width(), hole.height()) >= 2 * kit.nm(kit.latchup_tap_distance)


def device_region(kit, layout, cell):
    """Box in um (x0, y0, x1, y1) over a cell's gates and diffusion, which its ring must
    enclose. On SG13G2 the ring's tap is on the diffusion's layer, so only the diffusion
    shapes without a hole are taken."""
    box = cell.bbox(layout.find_layer(*kit.layers["poly"]))
    diffusion = kdb.Region(cell.begin_shapes_rec(layout.find_layer(*kit.layers["diff"]))).merged()
    for polygon in diffusion.each():
        if polygon.holes() == 0:
            box += polygon.bbox()
    box = box.to_dtype(layout.dbu)
    return (box.left, box.bottom, box.right, box.top)


def draw_ring(canvas, flavour, inner, net, width=None):
    """Closed tap ring around `inner` (nm box): tap, implant, contacts, landing layer and met1
    all round.

    Returns the ring's outer box, including implant and well.
    """
    kit = canvas.kit
    check_flavour(flavour)
    width = snap(kit, kit.nm(kit.tap_ring_width if width is None else width))
    x0, y0, x1, y1 = inner.left - width, inner.bottom - width, inner.right + width, inner.top + width
    sides = [
        (x0, y0, x1, inner.bottom),      # bottom
        (x0, inner.top, x1, y1),         # top
        (x0, y0, inner.left, y1),        # left
        (inner.right, y0, x1, y1),       # right
    ]

    # TAP AND THE STACK'S CONDUCTORS
    for side in sides:
        for layer in ("tap", *kit.contact_stack[1::2]):
            canvas.box(layer, *side)

    # IMPLANT AND WELL
    # A kit that marks only one tap type (pSD on SG13G2) draws nothing over the other.
    implant = nm(kit, "implant_enclose_diff")
    ring_implant = kdb.Region(kdb.Box(x0 - implant, y0 - implant, x1 + implant, y1 + implant))
    hole = inner.enlarged(-implant, -implant)
    if (not hole.empty() and min(hole.width(), hole.height()) >= nm(kit, "implant_space")
            and hole.area() >= kit.implant_hole_area * 1e6):
        ring_implant -= kdb.Region(hole)
    if FLAVOURS[flavour]["implant"] in kit.layers:
        for polygon in ring_implant.each():
            canvas.cell.shapes(canvas.layer(FLAVOURS[flavour]["implant"])).insert(polygon.transformed(canvas.trans))
    outer = kdb.Box(x0 - implant, y0 - implant, x1 + implant, y1 + implant)
    well = FLAVOURS[flavour]["well"]
    if well:
        enclose = nm(kit, "nwell_enclose_ntap")
        outer = kdb.Box(x0 - enclose, y0 - enclose, x1 + enclose, y1 + enclose)
        canvas.box(well, outer.left, outer.bottom, outer.right, outer.top)

    # CONTACTS
    for cut in kit.contact_stack[::2]:
        size, space = nm(kit, f"{cut}_size"), nm(kit, f"{cut}_space")
        across = snap_down(kit, (width - size) / 2)
        for y in (y0 + across, inner.top + across):
            for x in cut_row(kit, x0 + across, x1 - across, size, space):
                canvas.box(cut, x, y, x + size, y + size)
        for x in (x0 + across, inner.right + across):
            for y in cut_row(kit, inner.bottom + space, inner.top - space, size, space):
                canvas.box(cut, x, y, x + size, y + size)

    # LABEL
    canvas.pin(net, "met1", x0, y0, x1, inner.bottom)
    return outer
