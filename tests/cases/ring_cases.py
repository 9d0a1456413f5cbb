import klayout.db as db

from tiles.kits import load

KIT = load("sky130")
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


def layer(layout, name):
    return layout.layer(*KIT.layers[name])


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


def contact_row(layout, cell, hole, width, net, mcons=True):
    x0, y0, x1, _ = hole
    bottom = y0 - width
    centre_y = bottom + width / 2
    size = KIT.cont_size
    pitch = size + KIT.cont_space

    rectangle(cell, layer(layout, "li"), x0 + 0.5, bottom + 0.04, x1 - 0.5, y0 - 0.04)
    rectangle(cell, layer(layout, "met1"), x0 + 0.5, bottom + 0.04, x1 - 0.5, y0 - 0.04)

    x = x0 + 0.6
    while x + size < x1 - 0.6:
        rectangle(cell, layer(layout, "cont"), x, centre_y - size / 2, x + size, centre_y + size / 2)
        if mcons:
            rectangle(cell, layer(layout, "mcon"), x, centre_y - size / 2, x + size, centre_y + size / 2)
        x += pitch

    label = db.DText(net, db.DTrans(db.DVector((x0 + x1) / 2, centre_y)))
    cell.shapes(layer(layout, "met1_label")).insert(label)


def draw_ring(layout, cell, hole=HOLE, flavour="p", net=NET, gap=0.0, mcons=True):
    width = KIT.tap_ring_width
    implant = "pimplant" if flavour == "p" else "nimplant"
    for side in ring_sides(hole, width, gap):
        rectangle(cell, layer(layout, "tap"), *side)
        rectangle(cell, layer(layout, implant), *grown(side, KIT.implant_enclose_diff))

    if flavour == "n":
        rectangle(cell, layer(layout, "nwell"), *grown(hole, width + KIT.nwell_enclose_ntap))

    contact_row(layout, cell, hole, width, net, mcons)


def draw_devices(layout, cell):
    x0, y0, x1, y1 = REGION
    rectangle(cell, layer(layout, "diff"), x0 + 1, y0 + 1, x1 - 1, y1 - 1)
    rectangle(cell, layer(layout, "poly"), (x0 + x1) / 2 - 0.075, y0 + 0.5, (x0 + x1) / 2 + 0.075, y1 - 0.5)


def save(layout, directory, name):
    path = directory / f"{name}.gds"
    layout.write(str(path))
    return path


# CASES
def ring_case(directory, name, **ring):
    layout = new_layout()
    cell = layout.create_cell(CELL)
    draw_devices(layout, cell)
    draw_ring(layout, cell, **ring)
    return save(layout, directory, name)


def closed_ring(directory):
    return ring_case(directory, "closed_ring")


def gapped_ring(directory):
    return ring_case(directory, "gapped_ring", gap=KIT.grid)


def other_net_ring(directory):
    layout = new_layout()
    cell = layout.create_cell(CELL)
    draw_devices(layout, cell)
    draw_ring(layout, cell, net="a")

    # Net b exists, but on a met1 strip that never reaches the ring
    x0, _, x1, y1 = HOLE
    rectangle(cell, layer(layout, "met1"), x0, y1 + 2, x1, y1 + 2.5)
    label = db.DText(NET, db.DTrans(db.DVector((x0 + x1) / 2, y1 + 2.25)))
    cell.shapes(layer(layout, "met1_label")).insert(label)
    return save(layout, directory, "other_net_ring")


def unconnected_ring(directory):
    return ring_case(directory, "unconnected_ring", mcons=False)


def n_ring(directory):
    return ring_case(directory, "n_ring", flavour="n")


def partial_ring(directory):
    x0, y0, x1, y1 = HOLE
    return ring_case(directory, "partial_ring", hole=(x0, y0, (x0 + x1) / 2, y1))


def corner_joined_ring(directory):
    layout = new_layout()
    cell = layout.create_cell(CELL)
    draw_devices(layout, cell)

    # Two L shapes that meet only at two corner points
    width = KIT.tap_ring_width
    x0, y0, x1, y1 = HOLE
    left, bottom, right, top = grown(HOLE, width)
    sides = [(left, bottom, x1, y0), (left, bottom, x0, y1), (x1, y0, right, top), (x0, y1, right, top)]
    for side in sides:
        rectangle(cell, layer(layout, "tap"), *side)
        rectangle(cell, layer(layout, "pimplant"), *grown(side, KIT.implant_enclose_diff))
    contact_row(layout, cell, HOLE, width, NET)
    return save(layout, directory, "corner_joined_ring")


def no_ring(directory):
    layout = new_layout()
    cell = layout.create_cell(CELL)
    draw_devices(layout, cell)

    # Bottom side only, with its contacts and label
    width = KIT.tap_ring_width
    side = ring_sides(HOLE, width)[-1]
    rectangle(cell, layer(layout, "tap"), *side)
    rectangle(cell, layer(layout, "pimplant"), *grown(side, KIT.implant_enclose_diff))
    contact_row(layout, cell, HOLE, width, NET)
    return save(layout, directory, "no_ring")


def ring_in_subcell(directory):
    layout = new_layout()
    top = layout.create_cell(CELL)
    child = layout.create_cell("ringtest_ring")
    draw_devices(layout, top)
    x0, y0, x1, y1 = HOLE
    draw_ring(layout, child, hole=(x0 + 5, y0 + 5, x1 + 5, y1 + 5))

    # Child drawn 5 um off so that only the instance transform puts the ring in place
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(-5.0, -5.0))))
    return save(layout, directory, "ring_in_subcell")


def garbage_file(directory):
    path = directory / "garbage.gds"
    path.write_bytes(b"not a layout stream\n" * 8)
    return path
