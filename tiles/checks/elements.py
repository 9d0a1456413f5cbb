import argparse
import sys

# SPICE element letters that are no kit device: sources, controlled sources, behavioural
# sources and ideal passives. Kit devices reach a netlist only as subcircuit calls (X).
IDEAL = {
    "V": "independent voltage source", "I": "independent current source",
    "E": "voltage-controlled voltage source", "F": "current-controlled current source",
    "G": "voltage-controlled current source", "H": "current-controlled voltage source",
    "B": "behavioural source", "R": "ideal resistor", "C": "ideal capacitor", "L": "ideal inductor",
    "K": "coupling", "D": "diode model card", "Q": "bipolar model card", "M": "MOSFET model card",
    "A": "code model", "T": "transmission line", "S": "switch", "W": "switch",
}


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Lines with continuations joined and comments dropped, each with its first line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("$")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: a continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line.strip()))
    return lines


def subcircuits(text, strict=False):
    """{name: (ports, [(line number, element line)])} of every .subckt in the text. Strict, a
    line outside every .subckt fails too, and so does an .ends that names another .subckt."""
    found, current = {}, None
    for number, line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"line {number}: .subckt {words[1] if len(words) > 1 else ''} inside .subckt "
                                   f"{current}")
            if len(words) < 2:
                raise NetlistError(f"line {number}: a .subckt without a name")
            if words[1] in found:
                raise NetlistError(f"line {number}: {words[1]} defined twice")
            current = words[1]
            found[current] = (words[2:], [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"line {number}: .ends outside a .subckt")
            if strict and len(words) > 1 and words[1] != current:
                raise NetlistError(f"line {number}: .ends {words[1]} closes {current}")
            current = None
        elif current is not None:
            found[current][1].append((number, line))
        elif strict:
            raise NetlistError(f"line {number}: '{line}' outside a .subckt")
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return found


def foreign_elements(text, top, devices):
    """Every element under the subcircuit top that is not a kit device: each as 'line N: why'.
    devices: the kit's device names (subcircuits of the kit's model files)."""
    cells = subcircuits(text)
    if top not in cells:
        raise NetlistError(f"no subcircuit {top}")
    found, seen, queue = [], set(), [top]
    while queue:
        name = queue.pop()
        if name in seen:
            continue
        seen.add(name)
        for number, line in cells[name][1]:
            words = line.split()
            letter = words[0][0].upper()
            if words[0].startswith("."):
                found.append(f"line {number}: {words[0]} inside {name}")
            elif letter != "X":
                found.append(f"line {number}: {IDEAL.get(letter, 'element')} {words[0]} in {name}")
            else:
                called = [word for word in words[1:] if "=" not in word]
                if not called:
                    raise NetlistError(f"line {number}: {words[0]} names no subcircuit")
                model = called[-1]
                if model in cells:
                    queue.append(model)
                elif model not in devices:
                    found.append(f"line {number}: {words[0]} calls {model}, which is neither defined here "
                                 f"nor a kit device")
    return found


def kit_devices(kit):
    """Device names that a kit's netlists may call."""
    from tiles.primitives.draw import size_tag

    names = set(kit.models.values())
    widths = kit.resistor_widths or (kit.resistor_width_min,)
    return names | {kit.resistor_model.format(width=size_tag(width)) for width in widths}


def main(argv=None):
    from tiles.kits import KitError, load

    parser = argparse.ArgumentParser(prog="python3 -m tiles.checks.elements")
    parser.add_argument("netlist")
    parser.add_argument("--top", required=True)
    parser.add_argument("--kit", required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            text = handle.read()
        found = foreign_elements(text, args.top, kit_devices(load(args.kit)))
    except (OSError, NetlistError, KitError) as error:
        print(f"elements: {args.netlist}: {error}", file=sys.stderr)
        return 2
    for line in found:
        print(f"elements: {args.netlist}: {line}")
    if found:
        return 1
    print(f"elements: {args.top} in {args.netlist} holds kit devices only")
    return 0


if __name__ == "__main__":
    sys.exit(main())
