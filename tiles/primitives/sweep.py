from tiles.primitives.diffpair import DiffPair

# DIFF PAIRS: kit minimum, typical, large in two rows
PAIR_SIZES = (
    (0.42, 0.15, 2, 1),
    (2.0, 0.5, 4, 1),
    (4.0, 1.0, 8, 2),
)

# GUARD RINGS: inner box and ring width in um, None for the kit's narrowest ring
RING_SIZES = ((1.0, 1.0, None), (5.0, 3.0, None), (20.0, 10.0, 1.0))


def pairs(kit):
    return [DiffPair(device, width, length, fingers, rows)
            for device in ("nmos", "pmos")
            for width, length, fingers, rows in PAIR_SIZES]


def rings(kit):
    return [(flavour, width, height, ring) for flavour in ("p", "n") for width, height, ring in RING_SIZES]
