import argparse
import itertools
import pathlib
import sys
import tomllib
from typing import NamedTuple

# The crossings of the specification's ranges that the locked corners leave out: every process
# section against both supply extremes, both temperature extremes and every passive corner that
# the kit composes. SKY130's typical passives are the corner without res and cap keys; SG13G2's
# hbt follows the process as in the locked table, and the amplifier holds no HBT.
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = {"cold": -40, "hot": 125}
PASSIVES = {"sky130": ("typical", "low", "high"), "sg13g2": ("typ", "bcs", "wcs")}
SG13G2_HBT = {"ss": "wcs", "ff": "bcs"}


class CrossingError(Exception):
    pass


def read_toml(path, what):
    path = pathlib.Path(path)
    if not path.is_file():
        raise CrossingError(f"no {what} {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CrossingError(f"{path}: {error}") from None


def locked_limits(kit_name, root="."):
    """The amplifier's locked limits on a kit, as read from signoff/."""
    return read_toml(pathlib.Path(root) / "signoff" / f"logamp_{kit_name}.limits.toml", "locked limits")


def locked_parameters(kit_name, root="."):
    """The bench parameters of the locked tt corner."""
    path = pathlib.Path(root) / "signoff" / f"logamp_{kit_name}.limits.toml"
    limits = locked_limits(kit_name, root)
    found = [corner for corner in limits.get("corner", []) if corner.get("name") == "tt"]
    if len(found) != 1 or not isinstance(found[0].get("params"), dict):
        raise CrossingError(f"{path}: no single tt corner with bench parameters")
    params = found[0]["params"]
    for name in ("vdd_min", "vdd_max"):
        if not isinstance(params.get(name), (int, float)):
            raise CrossingError(f"{path}: the tt corner has no number {name}")
    return params


class Locked(NamedTuple):
    vdd: float              # the tt corner's supply
    parameters: dict        # its bench parameters
    yield_vdd: float        # the mc_yield row's supply
    samples: int            # and its sample count


def locked_tt(kit_name, root="."):
    """The tt corner and the mc_yield row, from the locked limits."""
    limits = locked_limits(kit_name, root)
    rows = [row for row in limits.get("spec", []) if row.get("name") == "mc_yield"]
    found = [corner for corner in limits.get("corner", []) if corner.get("name") == "tt"]
    if len(rows) != 1 or len(found) != 1:
        raise CrossingError(f"the locked limits on {kit_name} hold {len(found)} tt corners and {len(rows)} mc_yield rows")
    try:
        return Locked(found[0]["vdd"], found[0]["params"], rows[0]["at"]["vdd"], rows[0]["samples"])
    except (KeyError, TypeError) as error:
        raise CrossingError(f"the locked limits on {kit_name}: no {error} in the tt corner or mc_yield row") from None


def corners(kit_name, root="."):
    if kit_name not in PASSIVES:
        raise CrossingError(f"no crossings for kit {kit_name}: {', '.join(PASSIVES)}")
    params = locked_parameters(kit_name, root)
    supplies = {"low": params["vdd_min"], "high": params["vdd_max"]}
    found = []
    for process, passive, (heat, temp), (supply, vdd) in itertools.product(
            PROCESSES, PASSIVES[kit_name], TEMPERATURES.items(), supplies.items()):
        corner = {"name": f"{process}_{passive}_{heat}_{supply}", "process": process, "vdd": vdd, "temp": temp}
        if kit_name == "sky130" and passive != "typical":
            corner.update(res=passive, cap=passive)
        if kit_name == "sg13g2":
            corner.update(res=passive, hbt=SG13G2_HBT.get(process, "typ"))
        corner["params"] = params
        found.append(corner)
    return found


# the benches that the study runs at every crossing
BENCHES = ("core", "ac")


def value(item):
    if isinstance(item, str):
        return f'"{item}"'
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, dict):
        return "{" + ", ".join(f"{key} = {value(entry)}" for key, entry in item.items()) + "}"
    if isinstance(item, list):
        return "[" + ", ".join(value(entry) for entry in item) + "]"
    # repr keeps every digit, where a format would round
    return repr(item)


def project(kit_name, root="."):
    """The project's configuration of the amplifier on a kit."""
    return read_toml(pathlib.Path(root) / "signoff" / f"logamp_{kit_name}.toml", "configuration")


def configuration(kit_name, root=".", name=None, include=None, chosen=None):
    """A scratch configuration that includes nothing locked: the project's library, spice
    include and core and AC benches, with the crossings (or the `chosen` names of them) as its
    only corners and no row. `include` replaces the spice include list."""
    limits = locked_limits(kit_name, root)
    config = project(kit_name, root)
    benches = [bench for bench in config.get("bench", []) if bench.get("name") in BENCHES]
    if sorted(bench["name"] for bench in benches) != sorted(BENCHES):
        raise CrossingError(f"signoff/logamp_{kit_name}.toml: expected one bench each of {', '.join(BENCHES)}")
    if "library" not in config or "spice" not in config:
        raise CrossingError(f"signoff/logamp_{kit_name}.toml: no [library] or [spice]")
    spice = dict(config["spice"])
    if include is not None:
        spice["include"] = list(include)
    found = corners(kit_name, root)
    if chosen is not None:
        names = {corner["name"] for corner in found}
        unknown = [entry for entry in chosen if entry not in names]
        if unknown or not chosen:
            raise CrossingError(f"no crossing named {', '.join(unknown) or 'at all'} on {kit_name}")
        found = [corner for corner in found if corner["name"] in chosen]
    lines = [f"# scratch configuration written by tiles.logamp.studies.crossings for {kit_name}; "
             "it includes nothing locked",
             f'kind = "{limits["kind"]}"', f'kit = "{limits["kit"]}"', f'name = "{name or "crossings_" + kit_name}"',
             "", "[library]", *(f"{key} = {value(entry)}" for key, entry in config["library"].items())]
    for bench in benches:
        lines += ["", "[[bench]]", *(f"{key} = {value(entry)}" for key, entry in bench.items())]
    lines += ["", "[spice]", *(f"{key} = {value(entry)}" for key, entry in spice.items())]
    for corner in found:
        lines += ["", "[[corner]]", *(f"{key} = {value(entry)}" for key, entry in corner.items())]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tiles.logamp.studies.crossings")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--out", default="build/studies/crossings")
    args = parser.parse_args(argv)
    try:
        text = configuration(args.kit)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"crossings_{args.kit}.toml"
    path.write_text(text)
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
