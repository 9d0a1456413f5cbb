import argparse
import pathlib
import re
import sys
from typing import NamedTuple

from tiles.checks.elements import NetlistError, subcircuits

TOLERANCE = 0.05                 # of the extracted value
QUANTITIES = {"area": ("ad", "as"), "perimeter": ("pd", "ps")}
PARASITICS = ("R", "C")          # the wires of an "rc" extraction
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)


class JunctionError(Exception):
    pass


class Row(NamedTuple):
    cell: str
    net: str
    quantity: str                # area or perimeter
    rendered: float              # in the netlists' own units
    extracted: float
    difference: float            # relative to the extracted value

    def __str__(self):
        return (f"{self.cell}: net {self.net}: {self.quantity} {self.rendered:.6g} rendered against "
                f"{self.extracted:.6g} extracted, {100 * self.difference:.2f} % off")


def number(word, where):
    found = NUMBER.fullmatch(word)
    if not found:
        raise JunctionError(f"{where}: {word!r} is no number")
    scale = SCALES[found.group(2).lower()] if found.group(2) else 1.0
    return float(found.group(1)) * scale


def port(net):
    """The port that an extracted net belongs to: Magic's suffixes start at the first '__'."""
    return net.split("__", 1)[0]


def totals(text, cell, what):
    """{net: {quantity: total}} over every MOS line of one subcircuit, each line counted m times."""
    try:
        cells = subcircuits(text)
    except NetlistError as error:
        raise JunctionError(f"{what}: {error}") from None
    if cell not in cells:
        raise JunctionError(f"{what} holds no cell {cell}")
    found = {}
    for line_number, line in cells[cell][1]:
        where = f"{what}: {cell}: line {line_number}"
        words = line.split()
        letter = words[0][0].upper()
        if letter in PARASITICS:
            continue
        if letter != "X":
            raise JunctionError(f"{where}: {words[0]} is neither a MOS device nor a parasitic")
        nets = [word for word in words[1:] if "=" not in word]
        if len(nets) != 5:
            raise JunctionError(f"{where}: cannot read {words[0]} as drain, gate, source, body and model: {line}")
        values = {}
        for word in words[1:]:
            if "=" in word:
                key, _, value = word.partition("=")
                values[key.lower()] = value
        missing = [key for key in ("ad", "as", "pd", "ps") if key not in values]
        if missing:
            raise JunctionError(f"{where}: {words[0]} has no {', '.join(missing)}")
        count = number(values.get("m", "1"), where)
        if count <= 0:
            raise JunctionError(f"{where}: {words[0]} has m={values['m']}")
        drain, source = port(nets[0]), port(nets[2])
        for quantity, (drain_key, source_key) in QUANTITIES.items():
            for net, key in ((drain, drain_key), (source, source_key)):
                entry = found.setdefault(net, dict.fromkeys(QUANTITIES, 0.0))
                entry[quantity] += count * number(values[key], where)
    if not found:
        raise JunctionError(f"{what}: {cell} holds no MOS device")
    return found


def compare(rendered, extracted, cell, tolerance=TOLERANCE):
    """Rows of every net and quantity of one cell, the rendered netlist's totals against the
    extraction's; raises JunctionError when a net is in one only or a row is over tolerance."""
    ours = totals(rendered, cell, "the rendered netlist")
    theirs = totals(extracted, cell, "the extraction")
    only = [f"{net} only in the {side}" for nets, other, side in
            ((ours, theirs, "rendered netlist"), (theirs, ours, "extraction")) for net in sorted(set(nets) - set(other))]
    if only:
        raise JunctionError(f"{cell}: net {'; net '.join(only)}")

    rows, failed = [], []
    for net in sorted(ours):
        for quantity in QUANTITIES:
            mine, reference = ours[net][quantity], theirs[net][quantity]
            if reference == 0:
                difference = 0.0 if mine == 0 else float("inf")
            else:
                difference = abs(mine - reference) / reference
            row = Row(cell, net, quantity, mine, reference, difference)
            rows.append(row)
            if difference > tolerance:
                failed.append(row)
    if failed:
        raise JunctionError("; ".join(f"{row}, over {100 * tolerance:g} %" for row in failed))
    return rows


def worst(rows):
    return max(rows, key=lambda row: row.difference)


def extraction_of(extracted, cell):
    """Text of a cell's extraction: the file itself, or CELL.spice in a folder of extractions."""
    path = pathlib.Path(extracted)
    if path.is_dir():
        path = path / f"{cell}.spice"
    if not path.is_file():
        raise JunctionError(f"no extraction of {cell}: no {path}")
    return path.read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tiles.checks.junctions")
    parser.add_argument("rendered")
    parser.add_argument("extracted", help="an extracted netlist, or a folder of CELL.spice")
    parser.add_argument("--cell", action="append", help="default every subcircuit of the rendered netlist")
    args = parser.parse_args(argv)
    try:
        rendered = pathlib.Path(args.rendered).read_text()
        cells = args.cell or list(subcircuits(rendered))
        if not cells:
            raise JunctionError(f"{args.rendered} holds no subcircuit")
        for cell in cells:
            row = worst(compare(rendered, extraction_of(args.extracted, cell), cell))
            print(f"junctions: {row}, the largest difference of the cell")
    except (OSError, NetlistError, JunctionError) as error:
        print(f"junctions: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
