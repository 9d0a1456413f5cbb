from tiles.primitives.diffpair import DiffPair
from tiles.primitives.mirror import Mirror
from tiles.primitives.resarray import ResArray

# DIFF PAIRS: width, length, fingers, rows, then dummies, bus width and neutralisers where not the
# default; None for the kit's smallest width or length
PAIR_SIZES = (
    (None, None, 2, 1),             # kit minimum
    (2.0, 0.5, 4, 1),               # typical
    (4.0, 1.0, 8, 2),               # large in two rows
    (3.635, 0.155, 2, 1, 3),        # odd multiples of the grid
    (2.895, 0.905, 4, 2, 1, 0.505),
    (1.0, 0.5, 4, 2, 0),            # no dummies: the drain joins' vias sit beside the end drains' vias
    (3.6, 0.15, 2, 1),              # short and wide in one row, where the ABBA row read 110 uV
    (5.0, 0.15, 2, 1),
    (3.5, 0.5, 6, 1, 1, 0.5, 3),     # the amplifier's summing pair, neutralised
    (2.0, 0.5, 8, 2, 1, 0.5, 2),
    (None, None, 2, 1, 1, 0.5, 1),
)

# MIRRORS: width, length, ratios, rows, then dummies and bus width where not the
# default; None for the kit's smallest width or length
MIRROR_SIZES = (
    (None, None, (1, 1), 2),        # kit minimum
    (2.0, 0.5, (1, 2, 4), 1),       # typical, reference in the middle
    (2.0, 1.0, (1, 2, 4, 13), 2),   # large
    (1.005, 0.355, (2, 2), 1, 2, 0.6),
    (None, None, (1,), 1),          # a lone unit, as the amplifier's core diode
    (2.0, 1.0, (4, 4, 4, 4), 1),    # outputs alone, as a column's tails on a gate net from elsewhere
)

# RESISTOR ARRAYS: unit width, body length, connection list, then dummies and track width where
# not the default; None for the kit's smallest width or length
RESARRAY_SIZES = (
    (None, None, ("1", "2s", "2p")),            # kit minimum
    (1.41, 4.0, ("1", "2s", "2p", "4s")),       # the load unit
    (2.85, 10.0, ("2p", "4s", "8s", "1", "2s"), 2, 1.5),   # large
)
# A short, wide unit on each kit: the shortest body, 5.73 um wide on SKY130 (its widest model) and
# 5 um on SG13G2
SHORT_WIDE_UNITS = {"sky130": (5.73, 0.51), "sg13g2": (5.0, 0.5)}
SHORT_WIDE_RESISTORS = ("1", "2s", "2p")

# GUARD RINGS: inner box and ring width in um, None for the kit's narrowest ring
RING_SIZES = (
    (1.0, 1.0, None),
    (5.0, 3.0, None),
    (20.0, 10.0, 1.0),
    (4.695, 6.145, 0.445),
    (1.0, 0.715, None),             # implant opening under pSD.l on SG13G2, so the hole stays covered
)


def pairs(kit):
    return both_devices(kit, DiffPair, PAIR_SIZES)


def mirrors(kit):
    return both_devices(kit, Mirror, MIRROR_SIZES)


def both_devices(kit, make, sizes):
    return [make(device, width or kit.mos_width_min, length or kit.mos_length_min, *shape)
            for device in ("nmos", "pmos") for width, length, *shape in sizes]


def resarrays(kit):
    arrays = [ResArray(width or kit.resistor_width_min, length or kit.resistor_length_min, *shape)
              for width, length, *shape in RESARRAY_SIZES]
    return arrays + [ResArray(*SHORT_WIDE_UNITS[kit.name], SHORT_WIDE_RESISTORS)]


def rings(kit):
    return [(flavour, width, height, ring) for flavour in ("p", "n") for width, height, ring in RING_SIZES]
