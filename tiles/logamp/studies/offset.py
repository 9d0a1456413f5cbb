"""Offset budget of path 4 at the mc_yield row's point (tt, minimum supply), line by line, from the
kit's mismatch coefficients and the operating point (architecture, Offsets and mismatch yield).

Every line is a standard deviation referred to the amplifier's input, in mV:

| line | sigma at its own input | divided by |
|---|---|---|
| first-stage pair | sqrt(2) * sigma of one device's V_GS | 1 |
| first-stage loads | sigma of dR/R between the two loads * I_D/g_m | 1 |
| second-stage pair | as the first | first-stage gain |
| second-stage loads | as the first | first-stage gain |
| summing pair | as the first | both stages' gain |

A device's V_GS spread is its threshold draw, A_VT/sqrt(W*L*m), and, where the kit draws one,
its current factor's relative draw times I_D/g_m. The current factor takes SG13G2's factuo and
its absolute width and length draws, which do not scale with the multiplier. A resistor unit's
spread is the sheet draw A_R/sqrt(W*L); the heads (SKY130) and the absolute width draw (SG13G2)
are left out. Paths 1 to 3 are left out: their offsets reach the output through smaller gains.
"""
import argparse
import math
import pathlib
import re
import sys
from dataclasses import dataclass

from tiles.kits import KitError, load
from tiles.logamp import circuit, decks
from tiles.logamp.studies import operating
from tiles.primitives.draw import ParameterError
from tiles.primitives.resarray import ResArray

POINT = "tt_low"           # the headroom study's corner at the mc_yield row's point
PATH = 4


class BudgetError(Exception):
    pass


@dataclass(frozen=True)
class Coefficients:
    threshold: object      # f(w, l) -> A_VT in V*um at that finger size
    factor: object         # f(w, l, m) -> relative sigma of the current factor, 0 where the kit draws none
    sheet: float           # A_R, relative sigma times um of a resistor unit's sheet resistance
    sources: tuple         # files read


@dataclass(frozen=True)
class Line:
    name: str
    own_mv: float          # at the line's own input
    divided_by: float

    @property
    def referred_mv(self):
        return self.own_mv / self.divided_by


# KIT COEFFICIENTS
def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise BudgetError(f"no kit file {path}")
    return path.read_text()


def number(text, name, path):
    """A '.param'-style assignment NAME = NUMBER in the text."""
    found = re.findall(rf"\b{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text)
    if len(found) != 1:
        raise BudgetError(f"{path}: {len(found)} values of {name}, expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise BudgetError(f"{path}: {name} = {found[0]} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise BudgetError(f"{path}: {name} = {found[0]} is not a positive number")
    return value


# SKY130 multiplies the nfet's threshold draw by a product of terms in w and l, in its delvto line
SHAPE = re.compile(r"^\+\s*delvto\s*=\s*\{swx_vth\*([0-9.*/+ ()wl]+)\}\s*$", re.M)


def sky130_coefficients(kit):
    root = decks.kit_root(kit) / "combined/continuous"
    globals_path, fet_path = root / "models_global.spice", root / "models_fet.spice"
    global_text, fet_text = read(globals_path), read(fet_path)
    avt = number(global_text, "sw_mm_vth0_sky130_fd_pr__nfet_01v8", globals_path)
    sheet = number(global_text, "sw_mm_sky130_fd_pr__res_high_po", globals_path)

    start = fet_text.find(".subckt  sky130_fd_pr__nfet_01v8  d g s b")
    if start < 0:
        raise BudgetError(f"{fet_path}: no subcircuit sky130_fd_pr__nfet_01v8")
    body = fet_text[start:fet_text.find(".ends", start)]
    shape = SHAPE.search(body)
    if not shape:
        raise BudgetError(f"{fet_path}: no delvto line of swx_vth times terms in w and l in sky130_fd_pr__nfet_01v8")
    expression = shape.group(1)

    def threshold(w, l):
        # the expression holds only numbers, w, l, brackets and arithmetic, checked by SHAPE
        return avt * eval(expression, {"__builtins__": {}}, {"w": w, "l": l})

    return Coefficients(threshold, lambda w, l, m: 0.0, sheet, (globals_path, fet_path))


def sg13g2_coefficients(kit):
    models = decks.kit_root(kit) / "ngspice/models"
    mos_path, res_path = models / "sg13g2_moslv_mismatch.lib", models / "resistors_mod_mismatch.lib"
    mos_text, res_text = read(mos_path), read(res_path)
    avt = number(mos_text, "sg13g2_lv_nmos_delvto_mm", mos_path)
    factuo = number(mos_text, "sg13g2_lv_nmos_factuo_mm", mos_path)
    dw = number(mos_text, "sg13g2_lv_nmos_dw_mm", mos_path) * 1e6      # m to um
    dl = number(mos_text, "sg13g2_lv_nmos_dl_mm", mos_path) * 1e6
    start = res_text.find(".model res_rppd")
    if start < 0:
        raise BudgetError(f"{res_path}: no model res_rppd")
    sheet = number(res_text[start:res_text.find(".ends", start)], "smm_rsh", res_path) / 100   # % to a share

    def factor(w, l, m):
        return math.sqrt((factuo / math.sqrt(w * l * m)) ** 2 + (dw / w) ** 2 + (dl / l) ** 2)

    return Coefficients(lambda w, l: avt, factor, sheet, (mos_path, res_path))


COEFFICIENTS = {"sky130": sky130_coefficients, "sg13g2": sg13g2_coefficients}


def coefficients(kit):
    if kit.name not in COEFFICIENTS:
        raise BudgetError(f"no mismatch coefficients for kit {kit.name}")
    return COEFFICIENTS[kit.name](kit)


# BUDGET
def device_mv(found, w, l, m, gm_id):
    """Sigma of one device's V_GS in mV: threshold and current-factor draws."""
    threshold = found.threshold(w, l) / math.sqrt(w * l * m)
    factor = found.factor(w, l, m) / gm_id
    return 1e3 * math.hypot(threshold, factor)


def loads_share(sizing, found):
    """Sigma of dR/R between the two loads of a path-4 stage. Each load is N units in series or in
    parallel, and either way averages N unit draws."""
    key = sizing("paths.load", PATH - 1)
    try:
        units = ResArray(1.0, 1.0, (key.value,)).connections()[0][0]
    except ParameterError:
        raise circuit.SizingError(f"{sizing.source}: paths.load[{PATH - 1}] is {key.value!r}, not a connection") \
            from None
    unit = found.sheet / math.sqrt(sizing.number("unit.width") * sizing.number("unit.length"))
    return math.sqrt(2) * unit / math.sqrt(units)


def budget(sizing, found, gm_id, gains):
    """The lines of path 4's offset budget. gm_id: {stage: g_m/I_D}, gains: {stage: gain}, for
    s1p4, s2p4 and sum4 and s1p4, s2p4."""
    for stage in ("s1p4", "s2p4", "sum4"):
        if not gm_id.get(stage, 0) > 0:
            raise BudgetError(f"no g_m/I_D of {stage}")
    for stage in ("s1p4", "s2p4"):
        if not gains.get(stage, 0) > 0:
            raise BudgetError(f"no positive gain of {stage}")

    def pair(role, fingers, stage):
        return math.sqrt(2) * device_mv(found, sizing.number(f"{role}.width"), sizing.number(f"{role}.length"),
                                        fingers, gm_id[stage])

    loads = loads_share(sizing, found)
    first, second = gains["s1p4"], gains["s2p4"]
    return [
        Line("first-stage pair", pair("first", sizing.number("first.fingers"), "s1p4"), 1.0),
        Line("first-stage loads", 1e3 * loads / gm_id["s1p4"], 1.0),
        Line("second-stage pair", pair("second", sizing.number("second.fingers"), "s2p4"), first),
        Line("second-stage loads", 1e3 * loads / gm_id["s2p4"], first),
        Line("summing pair", pair("summing", sizing.number("summing.fingers"), "sum4"), first * second),
    ]


def total_mv(lines):
    return math.sqrt(sum(line.referred_mv ** 2 for line in lines))


def estimate(kit, folder, spice=None):
    """(lines, total) at the mc_yield row's point, from a run of the headroom study's deck."""
    _, gains, gm_id = operating.run(kit, POINT, pathlib.Path(folder), spice)
    lines = budget(circuit.Sizing.load(kit.name), coefficients(kit), gm_id, gains)
    return lines, total_mv(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tiles.logamp.studies.offset")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--out", default="build/studies/offset")
    args = parser.parse_args(argv)
    try:
        kit = load(args.kit)
        lines, total = estimate(kit, pathlib.Path(args.out) / kit.name)
    except (KitError, BudgetError, decks.StudyError, circuit.SizingError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    process, vdd, temp, _ = operating.CORNERS[kit.name][POINT]
    print(f"path-4 offset budget on {kit.name} at {process}, {vdd:g} V, {temp:g} C, sigma in mV")
    print("| line | at its own input | divided by | at the amplifier's input |")
    print("|---|---|---|---|")
    for line in lines:
        print(f"| {line.name} | {line.own_mv:.3f} | {line.divided_by:.2f} | {line.referred_mv:.3f} |")
    print(f"| total, root sum of squares | | | {total:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
