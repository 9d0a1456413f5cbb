import pathlib
import re

CELLS = ("logamp", "logamp_bench")


class FingerError(Exception):
    pass


# THE COPY
def per_finger(netlist):
    """The netlist with every device of m fingers written as m devices of one finger under the
    same nets, as an extracted netlist holds them, and the names of the split instances."""
    lines, split = [], set()
    for line in netlist.splitlines():
        if not line.startswith("X") or " m=" not in line:
            lines.append(line)
            continue
        match = re.search(r" m=(\d+)(?= |$)( mult=(\d+)(?= |$))?", line)
        if not match or (match.group(3) and match.group(3) != match.group(1)):
            raise FingerError(f"unreadable finger count: {line}")
        fingers = int(match.group(1))
        if fingers < 1:
            raise FingerError(f"unreadable finger count: {line}")
        if fingers == 1:
            lines.append(line)
            continue
        name, rest = line.split(" ", 1)
        single = rest.replace(match.group(0), " m=1" + (" mult=1" if match.group(2) else ""))
        lines += [f"{name}_{finger} {single}" for finger in range(fingers)]
        split.add(name.lower())
    if not split:
        raise FingerError("no device has more than one finger")
    return "\n".join(lines) + "\n", split


def write_copy(netlists, folder):
    """The rendered netlists with the amplifier's written per finger; returns the split instances."""
    source = pathlib.Path(netlists) / "spice"
    (folder / "spice").mkdir(parents=True, exist_ok=True)
    split = set()
    for name in CELLS:
        path = source / f"{name}.spice"
        if not path.is_file():
            raise FingerError(f"no {path}: run make all first")
        text = path.read_text()
        if name == "logamp":
            text, split = per_finger(text)
        (folder / "spice" / f"{name}.spice").write_text(text)
    return split


def mos_count(netlist, kit, top="logamp"):
    """MOS devices under the top cell once every subcircuit is flattened."""
    models = {kit.models["nmos"], kit.models["pmos"]}
    cells, name = {}, None
    for line in netlist.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            name = words[1]
            cells[name] = []
        elif words[:1] == [".ends"]:
            name = None
        elif name and line.startswith("X"):
            cells[name].append([word for word in words[1:] if "=" not in word][-1])
    if top not in cells:
        raise FingerError(f"no subcircuit {top}")

    def count(cell):
        return sum(1 if called in models else count(called)
                   for called in cells[cell] if called in models or called in cells)
    return count(top)
