import klayout.db as db

from tiles.kits import load

SKY130 = load("sky130")
CELL = "ringtest"
REGION = (0.0, 0.0, 10.0, 10.0)
NET = "b"

# Ring hole 1 um clear of the region on every side
HOLE = (-1.0, -1.0, 11.0, 11.0)


# DRAWING HELPERS
def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def layer(layout, kit, name):
    return layout.layer(*kit.layers[name])


def rectangle(cell, index, x0, y0, x1, y1):
    cell.shapes(index).insert(db.DBox(x0, y0, x1, y1))


def grown(box, margin):
    x0, y0, x1, y1 = box
    return (x0 - margin, y0 - margin, x1 + margin, y1 + margin)


def ring_sides(hole, width, gap=0.0):
    x0, y0, x1, y1 = hole
    left, bottom, right, top = x0 - width, y0 - width, x1 + width, y1 + width
    middle = (x0 + x1) / 2
    sides = [
        (left, top - width, right, top),
        (left, bottom, x0, top),
        (x1, bottom, right, top),
    ]
    if gap:
        sides += [(left, bottom, middle, y0), (middle + gap, bottom, right, y0)]
    else:
        sides.append((left, bottom, right, y0))
    return sides


def contact_row(layout, cell, kit, hole, width, net, connected=True):
    x0, y0, x1, _ = hole
    bottom = y0 - width
    centre_y = bottom + width / 2
    size = kit.cont_size
    pitch = size + kit.cont_space

    # Cuts take the even places of the stack and conductors the odd ones. An unconnected row
    # leaves out the cut under met1, which is mcon on SKY130 and cont on SG13G2.
    cuts = list(kit.contact_stack[0::2])
    conductors = kit.contact_stack[1::2]
    if not connected:
        cuts.pop()

    for name in conductors:
        rectangle(cell, layer(layout, kit, name), x0 + 0.5, bottom + 0.04, x1 - 0.5, y0 - 0.04)

    x = x0 + 0.6
    while x + size < x1 - 0.6:
        for name in cuts:
            rectangle(cell, layer(layout, kit, name), x, centre_y - size / 2, x + size, centre_y + size / 2)
        x += pitch

    label = db.DText(net, db.DTrans(db.DVector((x0 + x1) / 2, centre_y)))
    cell.shapes(layer(layout, kit, "met1_label")).insert(label)


def draw_implant(layout, cell, kit, implant, side):
    if implant in kit.layers:
        rectangle(cell, layer(layout, kit, implant), *grown(side, kit.implant_enclose_diff))


def draw_ring(layout, cell, kit, hole=HOLE, flavour="p", net=NET, gap=0.0, connected=True):
    width = kit.tap_ring_width
    implant = "pimplant" if flavour == "p" else "nimplant"
    for side in ring_sides(hole, width, gap):
        rectangle(cell, layer(layout, kit, "tap"), *side)
        draw_implant(layout, cell, kit, implant, side)

    if flavour == "n":
        rectangle(cell, layer(layout, kit, "nwell"), *grown(hole, width + kit.nwell_enclose_ntap))

    contact_row(layout, cell, kit, hole, width, net, connected)


def draw_devices(layout, cell, kit):
    x0, y0, x1, y1 = REGION
    rectangle(cell, layer(layout, kit, "diff"), x0 + 1, y0 + 1, x1 - 1, y1 - 1)
    rectangle(cell, layer(layout, kit, "poly"), (x0 + x1) / 2 - 0.075, y0 + 0.5, (x0 + x1) / 2 + 0.075, y1 - 0.5)


def save(layout, directory, name):
    path = directory / f"{name}.gds"
    layout.write(str(path))
    return path


# CASES
def ring_case(directory, name, kit, **ring):
    layout = new_layout()
    cell = layout.create_cell(CELL)
    draw_devices(layout, cell, kit)
    draw_ring(layout, cell, kit, **ring)
    return save(layout, directory, name)


def closed_ring(directory, kit=SKY130):
    return ring_case(directory, "closed_ring", kit)


def gapped_ring(directory, kit=SKY130):
    return ring_case(directory, "gapped_ring", kit, gap=kit.grid)


def other_net_ring(directory, kit=SKY130):
    layout = new_layout()
    cell = layout.create_cell(CELL)
    draw_devices(layout, cell, kit)
    draw_ring(layout, cell, kit, net="a")

    # Net b exists, but on a met1 strip that never reaches the ring
    x0, _, x1, y1 = HOLE
    rectangle(cell, layer(layout, kit, "met1"), x0, y1 + 2, x1, y1 + 2.5)
    label = db.DText(NET, db.DTrans(db.DVector((x0 + x1) / 2, y1 + 2.25)))
    cell.shapes(layer(layout, kit, "met1_label")).insert(label)
    return save(layout, directory, "other_net_ring")


def unconnected_ring(directory, kit=SKY130):
    return ring_case(directory, "unconnected_ring", kit, connected=False)


def n_ring(directory, kit=SKY130):
    return ring_case(directory, "n_ring", kit, flavour="n")


def partial_ring(directory, kit=SKY130):
    x0, y0, x1, y1 = HOLE
    return ring_case(directory, "partial_ring", kit, hole=(x0, y0, (x0 + x1) / 2, y1))


def corner_joined_ring(directory, kit=SKY130):
    layout = new_layout()
    cell = layout.create_cell(CELL)
    draw_devices(layout, cell, kit)

    # Two L shapes that meet only at two corner points
    width = kit.tap_ring_width
    x0, y0, x1, y1 = HOLE
    left, bottom, right, top = grown(HOLE, width)
    sides = [(left, bottom, x1, y0), (left, bottom, x0, y1), (x1, y0, right, top), (x0, y1, right, top)]
    for side in sides:
        rectangle(cell, layer(layout, kit, "tap"), *side)
        draw_implant(layout, cell, kit, "pimplant", side)
    contact_row(layout, cell, kit, HOLE, width, NET)
    return save(layout, directory, "corner_joined_ring")


def no_ring(directory, kit=SKY130):
    layout = new_layout()
    cell = layout.create_cell(CELL)
    draw_devices(layout, cell, kit)

    # Bottom side only, with its contacts and label
    width = kit.tap_ring_width
    side = ring_sides(HOLE, width)[-1]
    rectangle(cell, layer(layout, kit, "tap"), *side)
    draw_implant(layout, cell, kit, "pimplant", side)
    contact_row(layout, cell, kit, HOLE, width, NET)
    return save(layout, directory, "no_ring")


def ring_in_subcell(directory, kit=SKY130):
    layout = new_layout()
    top = layout.create_cell(CELL)
    child = layout.create_cell("ringtest_ring")
    draw_devices(layout, top, kit)
    x0, y0, x1, y1 = HOLE
    draw_ring(layout, child, kit, hole=(x0 + 5, y0 + 5, x1 + 5, y1 + 5))

    # Child drawn 5 um off so that only the instance transform puts the ring in place
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(-5.0, -5.0))))
    return save(layout, directory, "ring_in_subcell")


def garbage_file(directory):
    path = directory / "garbage.gds"
    path.write_bytes(b"not a layout stream\n" * 8)
    return path
