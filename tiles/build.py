import argparse
import pathlib
import sys

from tiles.benches import mirror_ratio_deck, pair_offset_deck, resistor_ratio_deck
from tiles.kits import KitError, load
from tiles.logamp import circuit
from tiles.primitives import sweep
from tiles.primitives.diffpair import diffpair, diffpair_netlist
from tiles.primitives.draw import ParameterError
from tiles.primitives.guardring import guardring, guardring_netlist
from tiles.primitives.mirror import mirror, mirror_netlist
from tiles.primitives.resarray import resarray, resarray_netlist


def build_primitives(kit, out):
    cells = []
    pairs = sweep.pairs(kit)
    for pair in pairs:
        layout, cell = diffpair(kit, pair)
        cells.append((cell.name, layout, diffpair_netlist(kit, pair)))
    mirrors = sweep.mirrors(kit)
    for spec in mirrors:
        layout, cell = mirror(kit, spec)
        cells.append((cell.name, layout, mirror_netlist(kit, spec)))
    arrays = sweep.resarrays(kit)
    for spec in arrays:
        layout, cell = resarray(kit, spec)
        cells.append((cell.name, layout, resarray_netlist(kit, spec)))
    for ring in sweep.rings(kit):
        layout, cell = guardring(kit, *ring)
        cells.append((cell.name, layout, guardring_netlist(kit, *ring)))

    # every cell is drawn before anything is written, so a bad size leaves no files
    write_cells(out, cells)
    (out / "benches").mkdir(exist_ok=True)
    (out / "benches" / "pair_offset.sp").write_text(pair_offset_deck(pairs))
    (out / "benches" / "mirror_ratio.sp").write_text(mirror_ratio_deck(mirrors))
    (out / "benches" / "resistor_ratio.sp").write_text(resistor_ratio_deck(arrays))
    return [name for name, _, _ in cells]


def write_cells(out, cells):
    for folder in ("gds", "spice"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    for name, layout, netlist in cells:
        layout.write(str(out / "gds" / f"{name}.gds"))
        (out / "spice" / f"{name}.spice").write_text(netlist)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tiles.build")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--out", default=None, help="default build/<kit>")
    args = parser.parse_args(argv)
    try:
        kit = load(args.kit)
        out = pathlib.Path(args.out or f"build/{kit.name}")
        for name in build_primitives(kit, out):
            print(f"built {out}/gds/{name}.gds")
        sizing = circuit.SIZING / f"{kit.name}.toml"
        if sizing.is_file():
            for path in circuit.write(kit, out, out.parent / "neutral"):
                print(f"built {path}")
        else:
            print(f"build: no {sizing}, so no amplifier netlist on {kit.name} yet")
    except (KitError, ParameterError, circuit.SizingError) as error:
        print(f"build: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
