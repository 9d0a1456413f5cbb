import argparse
import sys

from tiles.kits import KitError, load
from tiles.primitives.diffpair import DiffPair
from tiles.primitives.draw import ParameterError
from tiles.primitives.mirror import Mirror

# SIZES HELD FIXED
# Two rows, one dummy at each end and 0.5 um buses, the cells' defaults.
LENGTH = 0.5                 # um
WIDTHS = (4.0, 8.0, 12.0, 16.0, 20.0)
MIRROR_DEVICES = (3, 5, 7)   # reference and outputs
PAIR_FINGERS = 64            # per device, for the widest finger
MIRROR_UNITS = 48            # in all, for the widest finger
WIDTH_MAX = 100.0            # um
COUNT_MAX = 1024


class SearchError(ValueError):
    pass


def takes(kit, spec):
    """True when the check takes spec, False when it refuses it for the latch-up tap distance.
    Any other refusal is raised, since the search must not mistake it for the limit."""
    try:
        spec.check(kit)
    except ParameterError as error:
        if "latch-up tap distance" not in str(error):
            raise
        return False
    return True


def largest(holds, low, high):
    """Largest whole n from low to high for which holds(n), where holds is true up to some n
    and false beyond it. None when it fails at low."""
    if not holds(low):
        return None
    step = 1
    while True:
        probe = min(low + step, high)
        if not holds(probe):
            break
        if probe == high:
            return high
        low = probe
        step *= 2
    while probe - low > 1:
        middle = (low + probe) // 2
        if holds(middle):
            low = middle
        else:
            probe = middle
    return low


def pair(width, groups):
    return DiffPair("nmos", width, LENGTH, 4 * groups, rows=2)


def mirror(width, devices, units):
    """A two-row mirror of `units` units in all, the reference taking what the outputs leave."""
    return Mirror("nmos", width, LENGTH, (units - devices + 1,) + (1,) * (devices - 1), rows=2)


def widest(kit, make):
    """Widest finger (um) on the grid at which make(width) is taken. Raises SearchError when
    no width up to WIDTH_MAX is refused, because then the count is too small to find the limit."""
    grid = kit.nm(kit.grid)
    low = kit.nm(kit.mos_width_min) // grid
    found = largest(lambda steps: takes(kit, make(round(steps * kit.grid, 6))), low, kit.nm(WIDTH_MAX) // grid)
    if found is None:
        raise SearchError(f"{kit.name}: {make(kit.mos_width_min).name} is refused at the smallest finger")
    if found * grid == kit.nm(WIDTH_MAX):
        raise SearchError(f"{kit.name}: {make(WIDTH_MAX).name} is taken, so its count is too small to meet "
                          f"the limit")
    return round(found * kit.grid, 6)


def most(kit, make, low):
    """Largest count from low up that make(count) is taken at, None where low is refused and
    COUNT_MAX where nothing up to it is refused."""
    return largest(lambda count: takes(kit, make(count)), low, COUNT_MAX)


def limits(kit):
    """The widest finger that any count takes, and the largest count at each of WIDTHS, for the
    two-row pair (fingers of each device) and the two-row mirror (units in all) of each of
    MIRROR_DEVICES. A count is None where the width takes any count, and 0 where it takes none."""
    columns = [("pair fingers", lambda width: pair(width, PAIR_FINGERS // 4),
                lambda width: (lambda groups: pair(width, groups)), 1, 4)]
    for devices in MIRROR_DEVICES:
        columns.append((f"mirror units, {devices} devices",
                        lambda width, devices=devices: mirror(width, devices, MIRROR_UNITS),
                        lambda width, devices=devices: (lambda units: mirror(width, devices, units)),
                        devices, 1))
    found = []
    for title, at_width, at_count, low, scale in columns:
        edge = widest(kit, at_width)
        counts = []
        for width in WIDTHS:
            if width <= edge:
                counts.append(None)
            else:
                count = most(kit, at_count(width), low)
                counts.append(0 if count is None else count * scale)
        found.append((title, edge, counts))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tiles.reach",
                                     description="Largest two-row pair and mirror that the checks take, "
                                                 "against the kit's latch-up tap distance.")
    parser.add_argument("--kit", required=True)
    args = parser.parse_args(argv)
    try:
        kit = load(args.kit)
        found = limits(kit)
    except (KitError, SearchError) as error:
        print(f"reach: {error}", file=sys.stderr)
        return 2
    print(f"{kit.name}: latch-up tap distance {kit.latchup_tap_distance:g} um, two rows, length {LENGTH:g} um, "
          f"one dummy, 0.5 um buses")
    for title, edge, counts in found:
        sizes = ", ".join(f"{width:g} um: {'any' if count is None else count}" for width, count in zip(WIDTHS, counts))
        print(f"{title}: any count up to {edge:g} um; {sizes}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
