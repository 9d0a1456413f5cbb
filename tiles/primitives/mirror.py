from dataclasses import dataclass

from tiles.primitives.devices import DUMMY, finger_drain, junction_sizes, multiplier
from tiles.primitives.draw import ParameterError, size_tag
from tiles.primitives.placement import centred_row, spread
from tiles.primitives.routing import BusedCell, bused_cell, check_rows



@dataclass(frozen=True)
class Mirror(BusedCell):
    device: str          # nmos or pmos
    width: float         # finger width, um
    length: float        # um
    ratios: tuple        # units of d0, d1, ...; a unit is two fingers on one drain
    rows: int = 1
    dummies: int = 1     # at each end of each row
    bus_width: float = 0.5

    @property
    def name(self):
        ratios = "_".join(str(ratio) for ratio in self.ratios)
        name = f"mirror_{self.device[0]}_w{size_tag(self.width)}_l{size_tag(self.length)}_x{ratios}_r{self.rows}"
        return name + self.name_tail()

    @property
    def drains(self):
        return tuple(f"d{index}" for index in range(len(self.ratios)))

    @property
    def ports(self):
        return (*self.drains, "g", "s", "b")

    def check(self, kit):
        where = f"mirror {self.device} w={self.width} l={self.length} ratios={self.ratios} rows={self.rows}"
        check_rows(kit, where, self)
        if not self.ratios:
            raise ParameterError(f"{where}: needs at least one drain")
        for ratio in self.ratios:
            if not isinstance(ratio, int) or isinstance(ratio, bool) or ratio <= 0:
                raise ParameterError(f"{where}: ratio {ratio!r} is not a positive whole number of units")
        if self.rows not in (1, 2):
            raise ParameterError(f"{where}: rows must be 1 (mirrored about the centre) or 2 (the second row "
                                 f"reversed)")
        odd = [ratio for ratio in self.ratios if ratio % 2]
        if self.rows == 1 and len(odd) > 1:
            raise ParameterError(f"{where}: in one row only one ratio may be odd, because only one device can "
                                 f"take the middle; use two rows or double the ratios")
        self.check_reach(kit, where)

    def sequence(self, row):
        """Device of each drain terminal along one row.

        One row is mirrored about its middle, which holds the odd device. In two rows the
        second is the first reversed, so every centroid is the array's centre.
        """
        if self.rows == 1:
            return centred_row(self.ratios)
        order = spread(self.ratios)
        return order if row == 0 else order[::-1]

    def row_pattern(self, row):
        """Gate bar per finger and net per terminal of one row: sources between units, each
        unit's two fingers on one drain, and dummies beyond the end sources."""
        nets = ["s"]
        for device in self.sequence(row):
            nets += [self.drains[device], "s"]
        gates = [DUMMY] * self.dummies + [0] * (len(nets) - 1) + [DUMMY] * self.dummies
        nets = ["s"] * self.dummies + nets + ["s"] * self.dummies
        return gates, nets

    def bus_plan(self):
        """Rows, bus order, joins and gate nets, as bused_rows takes them."""
        rows = [(*self.row_pattern(row), {0: "g"}) for row in range(self.rows)]
        drains = list(self.drains)
        order = drains + ["s"] if self.rows == 1 else drains + ["s"] + drains[::-1]
        joins = self.drains if self.rows == 2 else ()
        return rows, order, joins, ("g",)


# NETLIST

def mirror_netlist(kit, spec):
    spec.check(kit)
    model = kit.models[spec.device]
    size = f"w={spec.width:g}{kit.size_unit} l={spec.length:g}{kit.size_unit}"
    fingers = {line: [] for line in (*(f"X{drain}" for drain in spec.drains), "XDS")}
    for gate, _, sides in spec.finger_junctions(kit):
        fingers["XDS" if gate == DUMMY else f"X{finger_drain(sides)}"].append(sides)

    lines = [f".subckt {spec.name} {' '.join(spec.ports)}"]
    for drain, ratio in zip(spec.drains, spec.ratios):
        junctions = junction_sizes(kit, fingers[f"X{drain}"], drain)
        lines.append(f"X{drain} {drain} g s b {model} {size} {junctions} {multiplier(kit, 2 * ratio * spec.rows)}")
    if spec.dummies:
        junctions = junction_sizes(kit, fingers["XDS"], "s")
        lines.append(f"XDS s s s b {model} {size} {junctions} {multiplier(kit, 2 * spec.dummies * spec.rows)}")
    lines.append(f".ends {spec.name}")
    return "\n".join(lines) + "\n"


# LAYOUT

def mirror(kit, spec):
    return bused_cell(kit, spec)
