import argparse
import math
import sys

import numpy as np

from tiles import measure
from tiles.logamp.theory import Law

IL = 100e-6
VIN_MIN = 5e-3
VIN_MAX = 0.5
POINTS = 201
CENTRES = (0.05, 0.07)
CONFORMITY_MAX_DB = 2.0
YIELD_MIN = 0.9
SEEDS = range(1, 41)
SIGMAS = (1.0e-3, 1.2e-3)

# Temperature
ROOM_CELSIUS = 27.0
KELVIN = 273.15
MOBILITY_EXPONENT = -0.75       # g_m/I_D at a fixed tail, as sqrt of mobility
TEMPERATURES = (-40.0, 0.0, 27.0, 85.0, 125.0)
GM_RS_ROOM = 4.0                # assumed degeneration of the path 1 and 2 first stages
SIMULATED_GM_ID = {-40.0: 19.1, 27.0: 16.5, 125.0: 13.4}   # 62/1.6 um nfet_01v8 at 50 uA, design review R1

# Faults
SKEW_FINGERS = (5, 4)
INPUT_GM_ID = (10.0, 15.0, 20.0, 25.0)
VINN_WIDENING = 0.10
# the planted conformity faults as path-gain scales: halved_top_load halves both stages' loads
# on path 4, reversed_path_sign negates path 3
FAULT_SCALES = {"halved_top_load": (1, 1, 1, 0.25), "reversed_path_sign": (1, 1, -1, 1)}
PATH4_OFFSETS = (-10e-3, -8e-3, -6e-3, -5e-3, -4e-3, -2e-3, 2e-3, 4e-3, 5e-3, 6e-3, 8e-3, 10e-3)


# PAIR CURVES
def square_law(u):
    """Square-law pair, u = x = v/V_ov. Beyond x = sqrt(2) one device carries the whole tail."""
    u = np.asarray(u, dtype=float)
    inside = u / 2 * np.sqrt(np.maximum(4 - u * u, 0.0))
    return np.where(np.abs(u) < math.sqrt(2), inside, np.sign(u))


def tanh_pair(u):
    return np.tanh(np.asarray(u, dtype=float))


def hard_limit(u):
    return np.clip(np.asarray(u, dtype=float), -1.0, 1.0)


CURVES = {"square law": square_law, "tanh": tanh_pair, "hard limit": hard_limit}


# MODEL
def sweep():
    return np.geomspace(VIN_MIN, VIN_MAX, POINTS)


def output(law, vin, curve=square_law, scales=None, offsets=None):
    """Summed pair currents. Path k's gain is G_pk times scales[k], and offsets[k] adds to its input."""
    vin = np.asarray(vin, dtype=float)
    scales = np.ones(law.paths) if scales is None else np.asarray(scales, dtype=float)
    offsets = np.zeros(law.paths) if offsets is None else np.asarray(offsets, dtype=float)
    total = np.zeros_like(vin)
    for gain, tail, scale, offset in zip(law.path_gains(), law.tails(), scales, offsets):
        total = total + tail * curve(gain * scale * (vin + offset) / tail)
    return total


def figures(law, vin, iout):
    """Conformity in dB and the fitted slope over the designed slope."""
    slope, _ = measure.fit(vin, iout)
    return measure.conformity_db(vin, iout), slope / law.slope()


def conformity(law, curve=square_law, scales=None, offsets=None):
    vin = sweep()
    return measure.conformity_db(vin, output(law, vin, curve, scales, offsets))


def breakpoints(law, scales):
    """V_min, from equation (16) with the summed path gains, then the knee of paths 1 to N."""
    gains = [gain * scale for gain, scale in zip(law.path_gains(), scales)]
    v_min = law.il / ((law.a - 1) * sum(gains))
    return [v_min] + [tail / gain for tail, gain in zip(law.tails(), gains)]


def mismatch_yield(law, sigma, skew=0.0):
    """Share of the seeds within the conformity row, and the best and worst conformity. skew adds to path N."""
    results = []
    for seed in SEEDS:
        rng = np.random.default_rng(seed)
        offsets = rng.normal(0.0, sigma, law.paths)
        offsets[-1] += skew
        results.append(conformity(law, offsets=offsets))
    results = np.array(results)
    return float(np.mean(results <= CONFORMITY_MAX_DB)), float(results.min()), float(results.max())


# TEMPERATURE
def gm_ratio(celsius):
    """g_m/I_D at a fixed tail against its value at 27 C."""
    return ((celsius + KELVIN) / (ROOM_CELSIUS + KELVIN)) ** MOBILITY_EXPONENT


def simulated_gm_ratio(celsius):
    return SIMULATED_GM_ID[celsius] / SIMULATED_GM_ID[ROOM_CELSIUS]


def drift_scales(ratio, constant_gm):
    """Each path's gain into its summing pair against 27 C, for g_m/I_D at ratio times its 27 C value.
    The summing pairs' g_m always moves, because their tails are fixed."""
    if constant_gm:
        return [ratio] * 4

    degenerated = ratio * (1 + GM_RS_ROOM) / (1 + GM_RS_ROOM * ratio)
    return [degenerated * ratio * ratio] * 2 + [ratio ** 3] * 2


# OUTPUT
def table(header, rows):
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    for row in cells:
        print("  ".join(cell.rjust(width) for cell, width in zip(row, widths)))


def ripple():
    vin = sweep()
    rows = []
    for centre in CENTRES:
        law = Law.centred(centre, IL)
        bottom, top = law.design_range()
        low, high = law.margins_db(VIN_MIN, VIN_MAX)
        for name, curve in CURVES.items():
            conformity_db, slope_ratio = figures(law, vin, output(law, vin, curve))
            rows.append([f"{centre * 1e3:.0f}", f"{bottom * 1e3:.2f}", f"{top * 1e3:.0f}",
                         f"{low:.2f}", f"{high:.2f}", name, f"{conformity_db:.2f}", f"{slope_ratio:.3f}"])
    table(["centre_mv", "vmin_mv", "top_mv", "margin_low_db", "margin_high_db", "curve",
           "conformity_db", "slope_ratio"], rows)


def drift():
    law = Law.centred(CENTRES[0], IL)
    vin = sweep()
    room = breakpoints(law, [1.0] * law.paths)
    sources = (("T^-0.75", TEMPERATURES, gm_ratio), ("R1", tuple(SIMULATED_GM_ID), simulated_gm_ratio))
    rows = []
    for case, constant_gm in (("fixed tails", False), ("constant g_m", True)):
        for source, temperatures, ratio_at in sources:
            for celsius in temperatures:
                ratio = ratio_at(celsius)
                scales = drift_scales(ratio, constant_gm)
                points = breakpoints(law, scales)
                shifts = [20 * math.log10(now / then) for now, then in zip(points, room)]
                low = 20 * math.log10(VIN_MIN / min(points))
                high = 20 * math.log10(max(points) / VIN_MAX)
                conformity_db, slope_ratio = figures(law, vin, output(law, vin, scales=scales))
                rows.append([case, source, f"{celsius:.0f}", f"{ratio:.3f}"]
                            + [f"{shift:+.2f}" for shift in shifts]
                            + [f"{low:.2f}", f"{high:.2f}", f"{conformity_db:.2f}", f"{slope_ratio:.3f}"])
    table(["case", "gm_id_from", "temp_c", "gm_id_ratio", "vmin_db", "knee1_db", "knee2_db", "knee3_db",
           "knee4_db", "margin_low_db", "margin_high_db", "conformity_db", "slope_ratio"], rows)


def faults():
    law = Law.centred(CENTRES[0], IL)
    escaping = []

    # Deterministic faults
    print("deterministic faults, square law and tanh, centre 50 mV")
    cases = [
        ("clean", None, False),
        ("halved_top_load", FAULT_SCALES["halved_top_load"], True),
        ("one path-4 load halved", [1, 1, 1, 0.5], False),
        ("reversed_path_sign", FAULT_SCALES["reversed_path_sign"], True),
    ]
    rows = []
    for name, scales, planted in cases:
        square = conformity(law, square_law, scales)
        tanh = conformity(law, tanh_pair, scales)
        if scales is not None and square <= CONFORMITY_MAX_DB:
            escaping.append(f"{name}{'' if planted else ' (comparison, not planted)'}: {square:.2f} dB")
        rows.append([name, f"{square:.2f}", f"{tanh:.2f}", "passes" if square <= CONFORMITY_MAX_DB else "fails"])
    table(["case", "square_law_db", "tanh_db", "conformity_row"], rows)

    # Path-4 offset alone
    print()
    print("path-4 input offset alone, square law, centre 50 mV")
    rows = []
    for offset in PATH4_OFFSETS:
        square = conformity(law, offsets=[0.0] * (law.paths - 1) + [offset])
        rows.append([f"{offset * 1e3:+.0f}", f"{square:.2f}", "passes" if square <= CONFORMITY_MAX_DB else "fails"])
    table(["path4_offset_mv", "conformity_db", "conformity_row"], rows)

    # Mismatch yield
    print()
    print("mismatch yield over seeds 1 to 40, square law, centre 50 mV")
    cases = [("clean", 0.0, None, False)]
    cases += [("skewed_input_width", 1 / fingers, gm_id, True) for fingers in SKEW_FINGERS for gm_id in INPUT_GM_ID]

    # A wider vinn device conducts more, as if vinn were higher, so its offset is negative
    cases += [("vinn widened", -VINN_WIDENING, gm_id, False) for gm_id in INPUT_GM_ID]
    rows = []
    for name, widening, gm_id, planted in cases:
        skew = 0.0 if gm_id is None else widening / gm_id
        for sigma in SIGMAS:
            fraction, best, worst = mismatch_yield(law, sigma, skew)
            if gm_id is not None and fraction >= YIELD_MIN:
                escaping.append(f"{name}{'' if planted else ' (comparison, not planted)'}, "
                                f"dW/W {abs(widening):.0%}, g_m/I_D {gm_id:.0f}, "
                                f"sigma {sigma * 1e3:.1f} mV: yield {fraction:.3f}")
            rows.append([name, f"{abs(widening) * 100:.0f}", "" if gm_id is None else f"{gm_id:.0f}",
                         f"{skew * 1e3:+.2f}", f"{sigma * 1e3:.1f}", f"{fraction:.3f}", f"{best:.2f}", f"{worst:.2f}",
                         "passes" if fraction >= YIELD_MIN else "fails"])
    table(["case", "dw_w_pct", "gm_id", "path4_offset_mv", "sigma_mv", "yield", "best_db", "worst_db",
           "yield_row"], rows)

    print()
    print("escaping")
    for line in escaping or ["none"]:
        print(line)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tiles.logamp.studies.study")
    parser.add_argument("study", choices=["ripple", "drift", "faults"])
    args = parser.parse_args(argv)
    {"ripple": ripple, "drift": drift, "faults": faults}[args.study]()
    return 0


if __name__ == "__main__":
    sys.exit(main())
