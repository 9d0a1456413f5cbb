# Drain current per square of W/L at balance, and the load drop
CURRENT_PER_SQUARE = {"nmos": 1.0e-6, "pmos": 0.4e-6}
LOAD_DROP = 0.3
# Input common mode as a share of vdd
COMMON_MODE = {"nmos": 0.55, "pmos": 0.45}
SWEEP = (-2e-3, 2e-3, 1e-5)


def pair_offset_deck(pairs):
    lines = [
        "pair offset: every diff pair with equal ideal loads, no mismatch",
        "Vdd vdd 0 {vdd}",
        "Vdiff vd 0 0",
    ]
    for device, share in COMMON_MODE.items():
        tag = device[0]
        lines += [f"Vcm{tag} cm{tag} 0 {{{share}*vdd}}",
                  f"Ein{tag} in{tag} cm{tag} vd 0 1"]

    for index, pair in enumerate(pairs):
        tag = pair.device[0]
        drain = CURRENT_PER_SQUARE[pair.device] * pair.width * pair.fingers / pair.length
        load = LOAD_DROP / drain
        lines.append(f"* {pair.name}: {drain * 1e6:.3g} uA a side, {load:.4g} Ohm loads")
        if pair.device == "nmos":
            lines += [f"X{index} d1_{index} d2_{index} in{tag} cm{tag} s_{index} 0 {pair.name}",
                      f"Ra{index} vdd d1_{index} {load:.6g}",
                      f"Rb{index} vdd d2_{index} {load:.6g}",
                      f"It{index} s_{index} 0 {2 * drain:.6g}"]
        else:
            lines += [f"X{index} d1_{index} d2_{index} in{tag} cm{tag} s_{index} vdd {pair.name}",
                      f"Ra{index} d1_{index} 0 {load:.6g}",
                      f"Rb{index} d2_{index} 0 {load:.6g}",
                      f"It{index} vdd s_{index} {2 * drain:.6g}"]

    start, stop, step = SWEEP
    lines += [".control", f"dc Vdiff {start:g} {stop:g} {step:g}"]
    for index, pair in enumerate(pairs):
        lines += [f"meas dc balance{index} when v(d1_{index})=v(d2_{index})",
                  f"let offset{index} = abs(balance{index}) * 1e6",
                  f"echo {pair.name}",
                  f"echo offset_uv = $&offset{index}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def mirror_ratio_deck(mirrors):
    lines = [
        "mirror ratio: every mirror diode-connected at d0, outputs held at the reference's drain voltage",
        "Vdd vdd 0 {vdd}",
    ]
    for index, mirror in enumerate(mirrors):
        unit = unit_current(mirror)
        reference = unit * mirror.ratios[0]
        drains = [f"{drain}_{index}" for drain in mirror.drains]
        rail = "0" if mirror.device == "nmos" else "vdd"
        lines.append(f"* {mirror.name}: {unit * 1e6:.3g} uA a ratio unit")
        if mirror.device == "nmos":
            lines.append(f"Iref{index} vdd {drains[0]} {reference:.6g}")
        else:
            lines.append(f"Iref{index} {drains[0]} 0 {reference:.6g}")
        lines.append(f"X{index} {' '.join(drains)} {drains[0]} {rail} {rail} {mirror.name}")
        for output, drain in enumerate(drains[1:], start=1):
            lines += [f"Eheld{index}_{output} held{index}_{output} 0 {drains[0]} 0 1",
                      f"Vout{index}_{output} held{index}_{output} {drain} 0"]

    lines += [".control", "op"]
    for index, mirror in enumerate(mirrors):
        unit = unit_current(mirror)
        # an nmos output sinks current from its source, a pmos output drives it
        sign = "" if mirror.device == "nmos" else "-"
        for output, drain in enumerate(mirror.drains[1:], start=1):
            lines += ratio_error(f"{index}_{output}", f"{sign}i(Vout{index}_{output})", unit * mirror.ratios[output],
                                 f"{mirror.name} {drain}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ratio_error(tag, measured, expected, label):
    """Control lines that print the magnitude of measured against expected, in %, under a label."""
    return [f"let error{tag} = abs({measured} / {expected:.6g} - 1) * 100",
            f"echo {label}",
            f"echo ratio_error_pct = $&error{tag}"]


def unit_current(mirror):
    """Current of one ratio unit: two fingers on one drain in each row."""
    return CURRENT_PER_SQUARE[mirror.device] * 2 * mirror.rows * mirror.width / mirror.length


# Volts across each unit of a resistor in series, so that every unit sees the same field
VOLTS_PER_UNIT = 0.1


def resistor_ratio_deck(arrays):
    lines = ["resistor ratio: every array resistor hung from vdd as a load, against the array's first",
             "Vdd vdd 0 {vdd}"]
    for index, array in enumerate(arrays):
        ends = " ".join(f"r{resistor}a_{index} r{resistor}b_{index}" for resistor in range(len(array.resistors)))
        lines.append(f"X{index} {ends} 0 {array.name}")
        for resistor, volts in enumerate(unit_volts(array)):
            lines += [f"Vr{index}_{resistor} vdd r{resistor}a_{index} 0",
                      f"Vb{index}_{resistor} r{resistor}b_{index} 0 {{vdd-{volts:g}}}"]

    lines += [".control", "op"]
    for index, array in enumerate(arrays):
        for resistor, volts in enumerate(unit_volts(array)):
            lines.append(f"let res{index}_{resistor} = {volts:g} / i(Vr{index}_{resistor})")
        for resistor in range(1, len(array.resistors)):
            lines += ratio_error(f"{index}_{resistor}", f"res{index}_{resistor} / res{index}_0",
                                 array.value(resistor) / array.value(0), f"{array.name} r{resistor}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def unit_volts(array):
    """Volts across each resistor of an array, VOLTS_PER_UNIT on every unit."""
    return [VOLTS_PER_UNIT * (units if how == "s" else 1) for units, how in array.connections()]
