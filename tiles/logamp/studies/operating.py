import argparse
import math
import pathlib
import re
import sys

from tiles.kits import KitError, load
from tiles.logamp import circuit
from tiles.logamp.decks import DUT, TYPICAL, StudyError, corner_header, ngspice

# Corners of the headroom study on each kit: process, supply, temperature and the passives' corner.
# Besides tt, SKY130's sit at its minimum supply of 1.62 V, and SG13G2's at its minimum of 1.08 V
# with the slow and fast process at both ends of temperature and the resistor corner that the
# locked table pairs with each process. tt_low is the mc_yield row's point, tt at minimum supply.
CORNERS = {
    "sky130": {
        "ss_cold_low": ("ss", 1.62, -40, "high"),
        "ff_hot_low": ("ff", 1.62, 125, "low"),
        "tt": TYPICAL["sky130"],
        "tt_low": ("tt", 1.62, 27, "typical"),
    },
    "sg13g2": {
        "ss_hot_low": ("ss", 1.08, 125, "wcs"),
        "ss_cold_low": ("ss", 1.08, -40, "wcs"),
        "ff_cold_low": ("ff", 1.08, -40, "bcs"),
        "ff_hot_low": ("ff", 1.08, 125, "bcs"),
        "tt": TYPICAL["sg13g2"],
        "tt_low": ("tt", 1.08, 27, "typ"),
    },
}
DEFAULT_CORNERS = {"sky130": ("ss_cold_low", "ff_hot_low"), "sg13g2": ("ss_hot_low", "ff_cold_low")}
LEVELS = (0.0, 0.5, -0.5)        # V, differential input
GAIN_STEP = 1e-3                 # V


def devices(kit, instances):
    """(stage, role, device path) of every gain, summing and tail device."""
    model = kit.models["nmos"]
    prefix = kit.device_letter
    tails = {}
    for instance in instances:
        # the summing mirror's d0 is its reference; every drain of a column's bias cell is a tail
        if instance.kind == "mirror" and re.fullmatch(r"tails|bias\d", instance.name):
            drains = instance.nets[:len(instance.spec.ratios)]
            first = 1 if instance.name == "tails" else 0
            for index, net in enumerate(drains[first:], start=first):
                tails[net] = f"x{instance.name}.xd{index}"

    found = []
    for instance in instances:
        if instance.kind != "diffpair" or not re.fullmatch(r"s\dp\d[ab]?|sum\d", instance.name):
            continue
        stage = instance.name.rstrip("ab") if instance.name.startswith("s") and instance.name[1].isdigit() \
            else instance.name
        for half in ("xa", "xb"):
            found.append((stage, "input", f"{prefix}.xdut.x{instance.name}.{half}.{prefix}{model}"))
        found.append((stage, "tail", f"{prefix}.xdut.{tails[instance.nets[4]]}.{prefix}{model}"))
    return found


def deck(kit, corner, netlists):
    process, vdd, temp, res = CORNERS[kit.name][corner]
    probes = devices(kit, circuit.logamp(circuit.Sizing.load(kit.name)))
    lines = [f"operating point at {corner}", *corner_header(kit, process, vdd, temp, res),
             *(f".include {path}" for path in netlists),
             *DUT,
             "Vd vd 0 0",
             "Vcm cm 0 {logamp_vicm}",
             "Ep vinp cm vd 0 0.5",
             "En vinn cm vd 0 -0.5",
             ".control"]
    for level in LEVELS:
        lines += [f"alter Vd dc = {level:g}", "op"]
        for stage, role, path in probes:
            lines.append(f"echo level {level:g} {stage} {role} $&@{path}[vds] $&@{path}[{kit.saturation_voltage}]")
            if level == 0 and role == "input":
                lines.append(f"echo device {stage} $&@{path}[gm] $&@{path}[{kit.drain_current}]")

    # small-signal gain of each stage from a +-1 mV step about zero input
    lines.append(f"dc Vd {-GAIN_STEP:g} {GAIN_STEP:g} {GAIN_STEP:g}")
    for path in range(1, circuit.PATHS + 1):
        for stage, (high, low), (into_high, into_low) in (
                ("s1", (f"a{path}p", f"a{path}n"), ("vinp", "vinn")),
                ("s2", (f"p{path}p", f"p{path}n"), (f"a{path}p", f"a{path}n"))):
            output = f"(v(xdut.{high})[2] - v(xdut.{low})[2] - v(xdut.{high})[0] + v(xdut.{low})[0])"
            inputs = [f"v({net})" if net.startswith("vin") else f"v(xdut.{net})" for net in (into_high, into_low)]
            source = f"({inputs[0]}[2] - {inputs[1]}[2] - {inputs[0]}[0] + {inputs[1]}[0])"
            lines += [f"let gain = {output} / {source}", f"echo gain {stage}p{path} $&gain"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def margins(text, probes):
    """{stage: {column: least V_DS - V_DSAT}}: the input devices at zero input and over every
    level, and the tail over every level."""
    rows = re.findall(r"^level (\S+) (\S+) (input|tail) (\S+) (\S+)$", text, re.M)
    if len(rows) != len(probes) * len(LEVELS):
        raise StudyError(f"ngspice printed {len(rows)} of {len(probes) * len(LEVELS)} device lines")
    found = {}
    for level, stage, role, vds, vdsat in rows:
        try:
            margin = float(vds) - float(vdsat)
        except ValueError:
            margin = math.nan
        if not math.isfinite(margin):
            raise StudyError(f"unreadable device line for {stage} {role}: {vds} {vdsat}")
        columns = [role] + (["balanced"] if role == "input" and float(level) == 0 else [])
        for column in columns:
            found.setdefault(stage, {}).setdefault(column, margin)
            found[stage][column] = min(found[stage][column], margin)
    return found


def run(kit, corner, folder, spice=None):
    """Margins, stage gains and the input devices' g_m/I_D at one corner; the run's output stays
    in folder/run.log.
    spice: the folder of the amplifier's netlists, build/<kit>/spice by default."""
    spice = pathlib.Path(spice or f"build/{kit.name}/spice")
    netlists = [(spice / f"{name}.spice").resolve() for name in ("logamp", "logamp_bench")]
    for path in netlists:
        if not path.is_file():
            raise StudyError(f"no {path}: run make first")
    text, probes = deck(kit, corner, netlists)
    output = ngspice(kit, text, folder)
    return margins(output, probes), gains(output), transconductances(output, probes)


def transconductances(text, probes):
    """{stage: g_m/I_D of its input devices at zero input, averaged over the two}."""
    rows = re.findall(r"^device (\S+) (\S+) (\S+)$", text, re.M)
    expected = sum(role == "input" for _, role, _ in probes)
    if len(rows) != expected:
        raise StudyError(f"ngspice printed {len(rows)} of {expected} input-device lines")
    found = {}
    for stage, gm, current in rows:
        try:
            ratio = float(gm) / float(current)
        except (ValueError, ZeroDivisionError):
            ratio = math.nan
        if not math.isfinite(ratio) or ratio <= 0:
            raise StudyError(f"unreadable input-device line for {stage}: {gm} {current}")
        found.setdefault(stage, []).append(ratio)
    return {stage: sum(ratios) / len(ratios) for stage, ratios in found.items()}


def gains(text):
    """{stage: small-signal gain}, two stages on each path."""
    rows = re.findall(r"^gain (s[12]p\d) (\S+)$", text, re.M)
    if len(rows) != 2 * circuit.PATHS:
        raise StudyError(f"ngspice printed {len(rows)} of {2 * circuit.PATHS} stage gains")
    found = {}
    for stage, value in rows:
        try:
            found[stage] = float(value)
        except ValueError:
            found[stage] = math.nan
        if not math.isfinite(found[stage]):
            raise StudyError(f"unreadable gain of {stage}: {value}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tiles.logamp.studies.operating")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--corner", action="append",
                        choices=sorted({name for table in CORNERS.values() for name in table}))
    parser.add_argument("--out", default="build/studies/operating")
    args = parser.parse_args(argv)
    try:
        kit = load(args.kit)
        for corner in args.corner or DEFAULT_CORNERS[kit.name]:
            if corner not in CORNERS[kit.name]:
                raise StudyError(f"no corner {corner} on {kit.name}: {', '.join(CORNERS[kit.name])}")
            found, stage_gains, _ = run(kit, corner, pathlib.Path(args.out) / kit.name / corner)
            process, vdd, temp, res = CORNERS[kit.name][corner]
            print(f"{corner} ({process}, {vdd:g} V, {temp:g} C, res {res}): least V_DS - V_DSAT over inputs "
                  f"{', '.join(f'{level:g}' for level in LEVELS)} V, in mV")
            print("| stage | input devices at zero input | input devices, any input | tail, any input |")
            print("|---|---|---|---|")
            for stage, roles in found.items():
                print(f"| {stage} | {roles['balanced'] * 1e3:.0f} | {roles['input'] * 1e3:.0f} | "
                      f"{roles['tail'] * 1e3:.0f} |")
            print(f"{corner}: small-signal gains at zero input")
            print("| path | first stage | second stage | path |")
            print("|---|---|---|---|")
            for path in range(1, circuit.PATHS + 1):
                first, second = stage_gains[f"s1p{path}"], stage_gains[f"s2p{path}"]
                print(f"| {path} | {first:.3f} | {second:.3f} | {first * second:.3f} |")
    except (KitError, StudyError, circuit.SizingError) as error:
        print(f"operating: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
