"""Two kits' renderings of one block against each other: the same nets, the same instances of
the same primitives and the same connections, differing only in model names and sizes.

A primitive is known by its cell's family and device flavour (diffpair_n, mirror_p, resarray),
which the cell name starts with; the rest of the name is its sizes. Inside a primitive the
devices are the kit's own, which the elements check holds; here only its ports are compared.
"""
import argparse
import re
import sys

from tiles.checks.elements import NetlistError, subcircuits

# family and flavour at the head of a primitive's cell name, the sizes after them
PRIMITIVE = re.compile(r"^(diffpair_[np]|mirror_[np]|resarray|guardring_[np])_")


def primitive(cell):
    found = PRIMITIVE.match(cell)
    if not found:
        raise NetlistError(f"{cell} is no primitive cell of the library")
    return found.group(1)


def structure(text, top):
    """(ports, {instance: (primitive, nets, cell ports)}) of the subcircuit top."""
    cells = subcircuits(text)
    if top not in cells:
        raise NetlistError(f"no subcircuit {top}")
    ports, lines = cells[top]
    instances = {}
    for number, line in lines:
        words = line.split()
        if not words[0].upper().startswith("X"):
            raise NetlistError(f"line {number}: {words[0]} in {top} is no instance of a primitive")
        called = [word for word in words[1:] if "=" not in word]
        if len(called) < 2:
            raise NetlistError(f"line {number}: {words[0]} names no nets or no cell")
        *nets, cell = called
        if cell not in cells:
            raise NetlistError(f"line {number}: {words[0]} calls {cell}, which is not defined here")
        if len(nets) != len(cells[cell][0]):
            raise NetlistError(f"line {number}: {words[0]} gives {len(nets)} nets to the {len(cells[cell][0])} "
                               f"ports of {cell}")
        if words[0] in instances:
            raise NetlistError(f"line {number}: a second instance {words[0]}")
        instances[words[0]] = (primitive(cell), tuple(nets), tuple(cells[cell][0]))
    return ports, instances


def differences(first, second, top):
    """Every way in which two renderings of top differ other than in sizes and model names."""
    first_ports, first_instances = structure(first, top)
    second_ports, second_instances = structure(second, top)
    found = []
    if first_ports != second_ports:
        found.append(f"ports {' '.join(first_ports)} against {' '.join(second_ports)}")
    for name in sorted(set(first_instances) - set(second_instances)):
        found.append(f"{name} only in the first")
    for name in sorted(set(second_instances) - set(first_instances)):
        found.append(f"{name} only in the second")
    for name in sorted(set(first_instances) & set(second_instances)):
        one, other = first_instances[name], second_instances[name]
        if one[0] != other[0]:
            found.append(f"{name} is a {one[0]} against a {other[0]}")
        elif one[2] != other[2]:
            found.append(f"{name}: cell ports {' '.join(one[2])} against {' '.join(other[2])}")
        elif one[1] != other[1]:
            moved = [f"{port} on {a} against {b}" for port, a, b in zip(one[2], one[1], other[1]) if a != b]
            found.append(f"{name}: {', '.join(moved)}")
    return found


def nets(text, top):
    """Every net that the instances of top touch."""
    _, instances = structure(text, top)
    return {net for _, connected, _ in instances.values() for net in connected}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tiles.checks.renderings")
    parser.add_argument("first")
    parser.add_argument("second")
    parser.add_argument("--top", required=True)
    args = parser.parse_args(argv)
    try:
        texts = [open(path).read() for path in (args.first, args.second)]
        found = differences(*texts, args.top)
    except (OSError, NetlistError) as error:
        print(f"renderings: {error}", file=sys.stderr)
        return 2
    for line in found:
        print(f"renderings: {line}")
    if not found:
        print(f"renderings: {args.first} and {args.second} hold the same {args.top}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
