import argparse
import dataclasses
import pathlib
import random
import sys

from tiles.build import write_cells
from tiles.checks.rings import check_ring
from tiles.kits import KitError, load
from tiles.primitives.diffpair import DiffPair, diffpair, diffpair_netlist
from tiles.primitives.draw import ParameterError
from tiles.primitives.guardring import device_region, guardring, guardring_netlist, inner_min, ring_name
from tiles.primitives.mirror import Mirror, mirror, mirror_netlist
from tiles.primitives.resarray import ResArray, resarray, resarray_netlist
from tiles.primitives.routing import bus_width_min

# UPPER ENDS OF THE DRAWS (um)
PAIR_WIDTH_MAX = 5.0
PAIR_LENGTH_MAX = 2.0
PAIR_GROUPS_MAX = 3          # ABBA groups per row
BUS_WIDTH_MAX = 1.0
NEUTRALISERS_MAX = 3         # per device, in about half the pairs
RING_INNER_MAX = 20.0
RING_WIDTH_MAX = 4.0
MIRROR_OUTPUTS_MAX = 4
MIRROR_RATIO_MAX = 8
RESISTOR_WIDTH_MAX = 6.0     # kits that take any width
RESISTOR_LENGTH_MAX = 20.0
RESISTORS_MAX = 4
RESISTOR_UNITS_MAX = 6
TRACK_WIDTH_MAX = 2.0


def on_grid(rng, kit, low, high):
    """A length drawn evenly on the kit's grid from low to high (um)."""
    steps = rng.randint(kit.nm(low) // kit.nm(kit.grid), kit.nm(high) // kit.nm(kit.grid))
    return round(steps * kit.grid, 6)


def draw_pair(rng, kit):
    rows = rng.choice((1, 2))
    return DiffPair(
        device=rng.choice(sorted(kit.models)),
        width=on_grid(rng, kit, kit.mos_width_min, PAIR_WIDTH_MAX),
        length=on_grid(rng, kit, kit.mos_length_min, PAIR_LENGTH_MAX),
        fingers=2 * rows * rng.randint(1, PAIR_GROUPS_MAX),
        rows=rows,
        dummies=rng.randint(1 if rows == 1 else 0, 4),
        bus_width=on_grid(rng, kit, bus_width_min(kit), BUS_WIDTH_MAX),
        neutralisers=rng.randint(1, NEUTRALISERS_MAX) if rng.random() < 0.5 else 0,
    )


def draw_ring(rng, kit):
    width = on_grid(rng, kit, kit.tap_ring_width, RING_WIDTH_MAX)
    return (rng.choice(("p", "n")),
            on_grid(rng, kit, inner_min(kit, width), RING_INNER_MAX),
            on_grid(rng, kit, inner_min(kit, width), RING_INNER_MAX),
            width)


def draw_mirror(rng, kit):
    outputs = rng.randint(1, MIRROR_OUTPUTS_MAX)
    return Mirror(
        device=rng.choice(sorted(kit.models)),
        width=on_grid(rng, kit, kit.mos_width_min, PAIR_WIDTH_MAX),
        length=on_grid(rng, kit, kit.mos_length_min, PAIR_LENGTH_MAX),
        ratios=tuple(rng.randint(1, MIRROR_RATIO_MAX) for _ in range(outputs + 1)),
        rows=rng.choice((1, 2)),
        dummies=rng.randint(0, 4),
        bus_width=on_grid(rng, kit, bus_width_min(kit), BUS_WIDTH_MAX),
    )


def draw_resarray(rng, kit):
    if kit.resistor_widths:
        width = rng.choice(kit.resistor_widths)
    else:
        width = on_grid(rng, kit, kit.resistor_width_min, RESISTOR_WIDTH_MAX)
    resistors = []
    for _ in range(rng.randint(1, RESISTORS_MAX)):
        units = rng.randint(1, RESISTOR_UNITS_MAX)
        resistors.append("1" if units == 1 else f"{units}{rng.choice('sp')}")
    spec = ResArray(
        width=width,
        length=on_grid(rng, kit, kit.resistor_length_min, RESISTOR_LENGTH_MAX),
        resistors=tuple(resistors),
        dummies=rng.randint(0, 4),
        track_width=on_grid(rng, kit, bus_width_min(kit), TRACK_WIDTH_MAX),
    )
    # a draw that the check refuses is tried with the chosen track, and drawn anew if refused again
    try:
        spec.check(kit)
    except ParameterError:
        return dataclasses.replace(spec, track_width=None)
    return spec


def add_devices(cells, rings, total, rng, kit, draw, drawer, netlister):
    """Cells of one primitive until there are `total` cells, each with its ring's flavour and
    region. A draw that the parameter checks refuse is not legal, and is drawn again."""
    while len(cells) < total:
        spec = draw(rng, kit)
        try:
            spec.check(kit)
        except ParameterError:
            continue
        layout, cell = drawer(kit, spec)
        cells[cell.name] = (layout, netlister(kit, spec))
        rings[cell.name] = (spec.ring, device_region(kit, layout, cell))


def draws(kit, count, seed):
    """`count` cells of legal random sizes of each primitive.

    Returns (name, layout, netlist) for each cell, and for each the ring that the
    closed-ring check must find: (flavour, region in um).
    """
    rng = random.Random(seed)
    cells, rings = {}, {}
    add_devices(cells, rings, count, rng, kit, draw_pair, diffpair, diffpair_netlist)
    while len(cells) < 2 * count:
        ring = draw_ring(rng, kit)
        try:
            ring_name(kit, *ring)
        except ParameterError:
            continue
        layout, cell = guardring(kit, *ring)
        cells[cell.name] = (layout, guardring_netlist(kit, *ring))
        rings[cell.name] = (ring[0], (0.0, 0.0, ring[1], ring[2]))
    add_devices(cells, rings, 3 * count, rng, kit, draw_mirror, mirror, mirror_netlist)
    add_devices(cells, rings, 4 * count, rng, kit, draw_resarray, resarray, resarray_netlist)
    return [(name, layout, netlist) for name, (layout, netlist) in cells.items()], rings


def configuration(kit, out, names, seed):
    cells = "".join(f'    "{name}",\n' for name in names)
    return (f'include = "signoff/primitives_{kit.name}.limits.toml"\n'
            f'name = "draws_{kit.name}_s{seed}"\n\n'
            f"[library]\ncells = [\n{cells}]\n"
            f'layout = "{out}/gds/{{cell}}.gds"\n'
            f'schematic = "{out}/spice/{{cell}}.spice"\n')


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tiles.draws",
                                     description="Random legal sizes of every primitive, for DRC and LVS.")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--count", type=int, default=10, help="cells of each primitive")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out", default=None, help="default build/draws/<kit>")
    args = parser.parse_args(argv)
    try:
        kit = load(args.kit)
        out = pathlib.Path(args.out or f"build/draws/{kit.name}")
        cells, rings = draws(kit, args.count, args.seed)
    except (KitError, ParameterError) as error:
        print(f"draws: {error}", file=sys.stderr)
        return 2
    write_cells(out, cells)
    config = out / "draws.toml"
    config.write_text(configuration(kit, out, [name for name, _, _ in cells], args.seed))
    print(f"wrote {len(cells)} cells and {config}")

    # closed rings, which signoff's checks cannot see
    failed = 0
    for name, (flavour, region) in rings.items():
        result = check_ring(out / "gds" / f"{name}.gds", name, region, "b", flavour, kit.name)
        if not result.ok:
            failed += 1
            print(f"ring {name}: FAIL {result.reason}")
    print(f"closed rings: {len(rings) - failed} of {len(rings)} pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
