import klayout.db as kdb


class GridCheckError(Exception):
    pass


def off_grid(layout, cell, grid):
    """Vertices and label positions of `cell` and its subcells that lie off a grid of `grid` um.

    Returns (layer, x, y) in um for each one found. A cell with no shapes, or a grid that
    is not a whole number of database units, is an error and never an empty list.
    """
    if cell is None:
        raise GridCheckError("no cell given")
    step = round(grid / layout.dbu)
    if step < 1 or abs(step * layout.dbu - grid) > 1e-9:
        raise GridCheckError(f"grid {grid} um is not a whole number of database units ({layout.dbu} um)")

    found = []
    shapes = 0
    for index in layout.layer_indexes():
        layer = str(layout.get_info(index))
        shape_iter = cell.begin_shapes_rec(index)
        while not shape_iter.at_end():
            shape, trans = shape_iter.shape(), shape_iter.trans()
            shapes += 1
            for point in points(shape, trans):
                if point.x % step or point.y % step:
                    found.append((layer, point.x * layout.dbu, point.y * layout.dbu))
            shape_iter.next()

    if shapes == 0:
        raise GridCheckError(f"cell {cell.name} holds no shapes")
    return found


def points(shape, trans):
    if shape.is_text():
        text = shape.text.transformed(trans)
        return [kdb.Point(text.x, text.y)]
    if shape.is_box() or shape.is_polygon() or shape.is_simple_polygon() or shape.is_path():
        polygon = shape.polygon.transformed(trans)
        found = list(polygon.each_point_hull())
        for hole in range(polygon.holes()):
            found += list(polygon.each_point_hole(hole))
        return found
    raise GridCheckError(f"cannot read a shape of this kind: {shape}")
