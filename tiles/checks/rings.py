import argparse
import sys
import traceback
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from tiles.kits import KitError, load

# flavour: (implant over the tap, other implant, tap inside nwell)
FLAVOURS = {
    "p": ("pimplant", "nimplant", False),
    "n": ("nimplant", "pimplant", True),
}


class RingCheckError(Exception):
    pass


@dataclass
class RingResult:
    ok: bool
    reason: str


# LAYOUT INPUT
def read_cell(gds, cell):
    path = Path(gds)
    if not path.is_file():
        raise RingCheckError(f"no GDS file at {path}")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingCheckError(f"cannot read {path}: {error}") from error

    top = layout.cell(cell)
    if top is None:
        raise RingCheckError(f"no cell '{cell}' in {path}")
    return layout, top


def layer_index(layout, kit, name):
    return layout.find_layer(*kit.layers[name])


def polygons(layout, top, kit, name):
    index = layer_index(layout, kit, name)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def texts(layout, top, kit, name):
    index = layer_index(layout, kit, name)
    if index is None:
        return db.Texts()
    return db.Texts(top.begin_shapes_rec(index))


def region_box(region, dbu):
    try:
        x0, y0, x1, y1 = (float(value) for value in region)
    except (TypeError, ValueError) as error:
        raise RingCheckError(f"region must be four numbers x0, y0, x1, y1 in um, got {region!r}") from error

    box = db.DBox(x0, y0, x1, y1).to_itype(dbu)
    if x0 >= x1 or y0 >= y1 or box.width() <= 0 or box.height() <= 0:
        raise RingCheckError(f"region {x0}, {y0}, {x1}, {y1} has no area; give x0 < x1 and y0 < y1")
    return box


# RING SHAPE
def holes(polygon):
    return [db.Region(db.Polygon(list(polygon.each_point_hole(n)))) for n in range(polygon.holes())]


def sort_rings(tap, box):
    area = db.Region(box)
    enclosing, partial, open_around = [], [], []
    for polygon in tap.each():
        openings = holes(polygon)
        if any((area - hole).is_empty() for hole in openings):
            enclosing.append(polygon)
        elif any(not (area & hole).is_empty() for hole in openings):
            partial.append(polygon)
        elif box.inside(polygon.bbox()):
            open_around.append(polygon)
    return enclosing, partial, open_around


# RING FLAVOUR
def flavour_of(ring, implants, nwell):
    """implants holds only the implant layers the kit draws; SG13G2 marks n taps by pSD's absence."""
    for flavour, (implant, other, in_well) in FLAVOURS.items():
        covered = implant not in implants or (ring - implants[implant]).is_empty()
        clean = other not in implants or (ring & implants[other]).is_empty()
        well = (ring - nwell).is_empty() if in_well else (ring & nwell).is_empty()
        if covered and clean and well:
            return flavour
    return None


# RING NET
def inner_point(polygon):
    piece = polygon.decompose_convex()[0]
    points = list(piece.each_point())
    x = sum(point.x for point in points) // len(points)
    y = sum(point.y for point in points) // len(points)
    return db.Point(x, y)


class Connectivity:
    def __init__(self, layout, top, kit):
        self.extractor = db.LayoutToNetlist(top.name, layout.dbu)
        chain = ["tap", *kit.contact_stack]

        self.conductors = {}
        for name in chain:
            self.conductors[name] = polygons(layout, top, kit, name)
            self.extractor.register(self.conductors[name], name)
            self.extractor.connect(self.conductors[name])
        for lower, upper in zip(chain, chain[1:]):
            self.extractor.connect(self.conductors[lower], self.conductors[upper])

        self.label_layers = [name for name in kit.layers if name.endswith("_label") and name[: -len("_label")] in chain]
        self.labels = []
        for name in self.label_layers:
            base = self.conductors[name[: -len("_label")]]
            collection = texts(layout, top, kit, name)
            self.extractor.register(collection, name)
            self.extractor.connect(base, collection)
            self.labels += [(base, text) for text in collection.each()]

        self.extractor.extract_netlist()

    def net_at(self, name, point):
        return self.extractor.probe_net(self.conductors[name], point)

    def names_on(self, ring):
        ring_net = self.net_at("tap", inner_point(ring))
        if ring_net is None:
            return set()

        names = set()
        for base, text in self.labels:
            net = self.extractor.probe_net(base, db.Point(text.x, text.y))
            if net is not None and net.cluster_id == ring_net.cluster_id:
                names.add(text.string)
        return names

    def has_label(self, net):
        return any(text.string == net for _, text in self.labels)


# CHECK
def check_ring(gds, cell, region, net, flavour, kit="sky130"):
    kit = load(kit)
    if flavour not in FLAVOURS:
        raise RingCheckError(f"flavour must be one of {', '.join(FLAVOURS)}, got {flavour!r}")
    if not net:
        raise RingCheckError("no net name given")

    layout, top = read_cell(gds, cell)
    box = region_box(region, layout.dbu)
    where = f"region {box.to_dtype(layout.dbu)}"

    # Kissing corners stay apart: a ring joined only at a point is not closed.
    tap = polygons(layout, top, kit, "tap").merged(True, 0)
    if tap.is_empty():
        return RingResult(False, f"no tap shapes in {cell}")

    enclosing, partial, open_around = sort_rings(tap, box)
    if not enclosing:
        if partial:
            return RingResult(False, f"{where} is only partly inside the tap ring hole")
        if open_around:
            return RingResult(False, f"ring open: tap around the {where} has no closed hole")
        return RingResult(False, f"no tap ring around the {where}")

    implants = {name: polygons(layout, top, kit, name) for name in ("pimplant", "nimplant") if name in kit.layers}
    nwell = polygons(layout, top, kit, "nwell")
    found = [flavour_of(db.Region(ring), implants, nwell) for ring in enclosing]
    matching = [ring for ring, kind in zip(enclosing, found) if kind == flavour]
    if not matching:
        kinds = ", ".join(f"{kind} tap" if kind else "neither p nor n tap" for kind in found)
        return RingResult(False, f"wrong flavour: ring around the {where} is {kinds}, asked for {flavour} tap")

    connectivity = Connectivity(layout, top, kit)
    if not connectivity.has_label(net):
        layers = " or ".join(connectivity.label_layers)
        return RingResult(False, f"no label '{net}' on {layers} in {cell}")

    carried = set()
    for ring in matching:
        names = connectivity.names_on(ring)
        if net in names:
            return RingResult(True, f"closed {flavour} tap ring on net '{net}' around the {where}")
        carried |= names

    if carried:
        nets = ", ".join(f"'{name}'" for name in sorted(carried))
        return RingResult(False, f"ring is on net {nets}, not on net '{net}'")
    return RingResult(False, f"ring reaches no label through {' -> '.join(kit.contact_stack)}, not on net '{net}'")


# COMMAND LINE
def parse_region(text):
    try:
        values = [float(part) for part in text.split(",")]
    except ValueError:
        values = []
    if len(values) != 4:
        raise argparse.ArgumentTypeError(f"region must be x0,y0,x1,y1 in um, got '{text}'")
    return tuple(values)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m tiles.checks.rings",
        description="Check that a region is enclosed by one closed tap ring on a net.",
    )
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--region", required=True, type=parse_region, help="x0,y0,x1,y1 in um")
    parser.add_argument("--net", required=True)
    parser.add_argument("--flavour", required=True, choices=sorted(FLAVOURS))
    parser.add_argument("--kit", default="sky130")
    args = parser.parse_args(argv)

    try:
        result = check_ring(args.gds, args.cell, args.region, args.net, args.flavour, args.kit)
    except (RingCheckError, KitError) as error:
        print(f"ring {args.cell}: ERROR {error}", file=sys.stderr)
        return 2
    except Exception as error:
        # A crash exits 2 like any other error so that it never reads as a plain fail.
        traceback.print_exc()
        print(f"ring {args.cell}: ERROR check crashed: {error}", file=sys.stderr)
        return 2

    if result.ok:
        print(f"ring {args.cell}: pass")
        return 0
    print(f"ring {args.cell}: FAIL {result.reason}")
    return 1


if __name__ == "__main__":
    sys.exit(main())
