from tiles.primitives.diffpair import DiffPair

# fingers, rows, dummies, neutralisers: one row with halves of two, four and six fingers, two rows
# with and without dummies, odd and even counts
SHAPES = ((2, 1, 1, 1), (4, 1, 1, 3), (6, 1, 2, 3), (8, 1, 1, 2), (4, 2, 1, 1), (8, 2, 0, 3), (8, 2, 2, 4))

# width, length; None for the kit's minimum. Odd multiples of the grid beside even ones.
SIZES = ((None, None), (2.0, 0.5), (3.635, 0.155), (2.895, 0.905))


def pairs(kit):
    return [DiffPair(device, width or kit.mos_width_min, length or kit.mos_length_min, fingers, rows, dummies,
                     neutralisers=count)
            for device in sorted(kit.models) for width, length in SIZES
            for fingers, rows, dummies, count in SHAPES]
