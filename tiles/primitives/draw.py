import klayout.db as kdb


class ParameterError(ValueError):
    pass


def check_grid(kit, where, *values):
    for value in values:
        if kit.nm(value) % kit.nm(kit.grid):
            raise ParameterError(f"{where}: {value} um is off the {kit.grid} um grid")


class Canvas:
    """Draws boxes on a kit's layers in integer nanometres, under a movable transform."""

    def __init__(self, kit, layout, cell):
        self.kit = kit
        self.layout = layout
        self.cell = cell
        self.trans = kdb.Trans()
        self._layers = {}

    def layer(self, name):
        if name not in self._layers:
            layer, datatype = self.kit.layers[name]
            self._layers[name] = self.layout.layer(layer, datatype)
        return self._layers[name]

    def box(self, name, x0, y0, x1, y1):
        box = kdb.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(self.layer(name)).insert(box.transformed(self.trans))
        return box

    def column(self, name, x, width, y0, y1):
        """A box `width` wide from y0 to y1, centred on x as nearly as the grid allows."""
        left, right = centred(self.kit, x, width)
        return self.box(name, left, y0, right, y1)

    def pin(self, net, metal, x0, y0, x1, y1):
        box = self.box(metal, x0, y0, x1, y1)
        self.box(f"{metal}_pin", x0, y0, x1, y1)
        x = snap_down(self.kit, (box.left + box.right) / 2)
        y = snap_down(self.kit, (box.bottom + box.top) / 2)
        text = kdb.Text(net, kdb.Trans(x, y))
        self.cell.shapes(self.layer(f"{metal}_label")).insert(text.transformed(self.trans))

    def placed(self, box):
        return box.transformed(self.trans)

    def extent(self, name):
        """Bounding box (nm) of everything on one layer, empty where nothing is drawn."""
        return self.cell.bbox(self.layer(name))


class Outline(Canvas):
    """A canvas that keeps only each layer's extent, not its shapes.

    Drawing code runs on it unchanged, at a fraction of the cost, for a check that needs to
    know what a drawing would cover. Labels still go into the cell.
    """

    def __init__(self, kit, layout, cell):
        super().__init__(kit, layout, cell)
        self._extents = {}

    def box(self, name, x0, y0, x1, y1):
        box = kdb.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        placed = box.transformed(self.trans)
        if name in self._extents:
            self._extents[name] += placed
        else:
            self._extents[name] = placed
        return box

    def extent(self, name):
        return self._extents.get(name, kdb.Box())


def new_layout():
    layout = kdb.Layout()
    layout.dbu = 0.001
    return layout


def new_canvas(kit, name):
    """A canvas on a new cell of its own layout."""
    layout = new_layout()
    return Canvas(kit, layout, layout.create_cell(name))


def new_outline(kit, name):
    """An outline canvas on a new cell of its own layout."""
    layout = new_layout()
    return Outline(kit, layout, layout.create_cell(name))


def nm(kit, rule):
    return kit.nm(getattr(kit, rule))


# CONTACT STACK
# A kit's table lists the layers from a contact up to met1, cut and conductor in turn, so its
# cuts are contact_stack[::2] and its conductors contact_stack[1::2]. Rules of a stack layer are
# named after it: the drawing asks for f"{landing(kit)}_space" and gets li.3 or M1.b.

def landing(kit):
    """The conductor that contacts land on: local interconnect where the kit has it, else met1."""
    return kit.contact_stack[1]


def met1_cut(kit):
    """The cut that met1 sits on: from local interconnect where the kit has it, else the contact."""
    return kit.contact_stack[-2]


def has_local(kit):
    """True where contacts land on a conductor under met1, which can pass under met1's wires."""
    return landing(kit) != "met1"


def snap(kit, value):
    """Round an integer length in nm up to the kit's grid."""
    grid = kit.nm(kit.grid)
    return -(-value // grid) * grid


def snap_down(kit, value):
    """Round a position in nm down to the kit's grid."""
    grid = kit.nm(kit.grid)
    return int(value // grid) * grid


def centred(kit, centre, size):
    """Ends of a span of `size` centred on `centre` as nearly as the grid allows."""
    low = snap_down(kit, centre - size / 2)
    return low, low + size


def cut_row(kit, start, stop, size, space):
    """Lower edges of as many cuts of `size` at `space` as fit between start and stop.

    The row is centred in the room and its first edge rounded down to the grid, so a row
    between grid points keeps every cut on the grid when size and space are.
    """
    room = stop - start
    if room < size:
        return []
    count = (room - size) // (size + space) + 1
    span = count * size + (count - 1) * space
    first = start + snap_down(kit, (room - span) // 2)
    return [first + index * (size + space) for index in range(count)]


def size_tag(value):
    """0.42 -> '0p42', 2.0 -> '2', for cell names."""
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return text.replace(".", "p")
