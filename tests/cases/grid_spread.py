import dataclasses
import itertools
import math

from tiles.primitives.diffpair import DiffPair
from tiles.primitives.guardring import inner_min
from tiles.primitives.mirror import Mirror
from tiles.primitives.draw import ParameterError
from tiles.primitives.resarray import ResArray, track_width_needed
from tiles.primitives.routing import bus_width_min

# Odd multiples of the 5 nm grid beside even ones, from each limit up
PAIR_WIDTHS = (None, 0.425, 2.895, 3.635)      # None for the kit's minimum
PAIR_LENGTHS = (None, 0.155, 0.905, 1.0)
PAIR_SHAPES = ((2, 1, 1), (4, 2, 0), (4, 1, 3))  # fingers, rows, dummies
BUS_WIDTHS = (None, 0.505)                       # None for the narrowest bus
MIRROR_SHAPES = (((1, 1), 2, 1), ((1, 2, 4), 1, 0), ((3, 2), 2, 3))  # ratios, rows, dummies
RESISTOR_WIDTHS = (None, 0.505, 1.41, 2.855)    # on kits that take any width; None for the smallest
RESISTOR_LENGTHS = (None, 0.515, 4.005)          # None for the kit's smallest
RESISTOR_LISTS = (("1", "2s", "2p"), ("3s", "2p"), ("1",))
TRACK_WIDTHS = (None, 0.505)                     # None for the narrowest track; chosen where 0.505 is refused
RING_WIDTHS = (None, 0.415, 1.0, 3.005)         # None for the kit's narrowest ring
RING_INNERS = (None, 0.285, 1.0, 4.695)          # None for the narrowest hole
RING_HEIGHTS = (None, 1.0, 6.145)                # None for the lowest hole over the kit's smallest area


def pairs(kit):
    return bused_cells(kit, DiffPair, PAIR_SHAPES)


def mirrors(kit):
    return bused_cells(kit, Mirror, MIRROR_SHAPES)


def bused_cells(kit, make, shapes):
    """Both devices at every width, length, shape and bus width."""
    return [make(device, width or kit.mos_width_min, length or kit.mos_length_min, *shape,
                 bus or bus_width_min(kit))
            for device, width, length, shape, bus in itertools.product(
                sorted(kit.models), PAIR_WIDTHS, PAIR_LENGTHS, shapes, BUS_WIDTHS)]


def resarrays(kit):
    """Every size the check takes, once; a unit too short for any track is left out."""
    widths = kit.resistor_widths or RESISTOR_WIDTHS
    found = {}
    for width, length, resistors, track in itertools.product(widths, RESISTOR_LENGTHS, RESISTOR_LISTS, TRACK_WIDTHS):
        chosen = ResArray(width or kit.resistor_width_min, length or kit.resistor_length_min, resistors)
        try:
            chosen.check(kit)
        except ParameterError:
            continue
        spec = dataclasses.replace(chosen, track_width=track or track_width_needed(kit, chosen)[0])
        try:
            spec.check(kit)
        except ParameterError:
            spec = chosen
        found.setdefault(spec.name, spec)
    return list(found.values())


def lowest_hole(kit):
    """Smallest odd multiple of the grid that, over the narrowest hole of any ring width, still
    gives the kit's smallest ring hole area (0.525 um on SKY130, 0.715 um on SG13G2)."""
    narrowest = min(inner_min(kit, width or kit.tap_ring_width) for width in RING_WIDTHS)
    steps = math.ceil(round(kit.ring_hole_area / narrowest / kit.grid, 6))
    steps += 1 - steps % 2
    return round(steps * kit.grid, 6)


def rings(kit):
    found = []
    for flavour, width, height, ring in itertools.product("pn", RING_INNERS, RING_HEIGHTS, RING_WIDTHS):
        ring = ring or kit.tap_ring_width
        found.append((flavour, width or inner_min(kit, ring), height or lowest_hole(kit), ring))
    return found
