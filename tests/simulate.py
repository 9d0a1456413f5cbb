import os
import pathlib
import re
import shutil
import subprocess
from contextlib import contextmanager
from typing import NamedTuple

import pytest

from tiles.logamp import crossings, operating

PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


# MODELS AND SUPPLY
def sky130_setup(kit, folder):
    models = PDK_ROOT / kit.pdk / "libs.tech/combined/sky130.lib.spice"
    if not models.is_file():
        pytest.fail(f"no SKY130 models at {models}")
    return [f".lib {models} tt", ".param vdd=1.8"], {}


def sg13g2_setup(kit, folder):
    ngspice = PDK_ROOT / kit.pdk / "libs.tech/ngspice"
    for path in (ngspice / ".spiceinit", ngspice / "models/cornerMOSlv.lib", ngspice / "models/cornerRES.lib"):
        if not path.is_file():
            pytest.fail(f"no SG13G2 ngspice file at {path}")

    # Copy the kit's .spiceinit into the run folder, where ngspice looks for it. It loads the PSP
    # models and puts the models folder on the source path, so the .lib lines name no folder.
    shutil.copy(ngspice / ".spiceinit", folder)
    return ([".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ", ".param vdd=1.2"],
            {"PDK": kit.pdk, "PDK_ROOT": str(PDK_ROOT)})


SETUPS = {"sky130": sky130_setup, "sg13g2": sg13g2_setup}


def corner_deck(deck, parameters, temp=27):
    """The bench with the corner parameters that signoff would give it."""
    title, body = deck.split("\n", 1)
    values = " ".join(f"{name}={value:g}" for name, value in parameters.items())
    return f"{title}\n.param {values}\n.temp {temp:g}\n{body}"


def run_deck(kit, out, cells, deck, folder):
    """A bench on the schematic netlists at tt and the kit's nominal supply, outside signoff.
    Returns ngspice's output."""
    folder.mkdir(exist_ok=True)
    models, environment = SETUPS[kit.name](kit, folder)
    title, body = deck.split("\n", 1)
    head = [title, *models]
    head += [f".include {out / 'spice' / name}.spice" for name in cells]
    (folder / "run.sp").write_text("\n".join(head) + "\n" + body)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=300,
                            env=dict(os.environ, OMP_NUM_THREADS="1", OMP_WAIT_POLICY="PASSIVE", **environment))
    return result.stdout + result.stderr


@contextmanager
def signoff_parameters(parameters):
    """The corner parameters in the environment as signoff gives them to a post step
    (SIGNOFF_<NAME>), restored afterwards."""
    environment = {f"SIGNOFF_{name.upper()}": str(value) for name, value in parameters.items()}
    old = {name: os.environ.get(name) for name in environment}
    os.environ.update(environment)
    try:
        yield
    finally:
        for name, value in old.items():
            if value is None:
                os.environ.pop(name)
            else:
                os.environ[name] = value


# DECKS AT THE LOCKED TT CORNER
class Locked(NamedTuple):
    vdd: float              # the tt corner's supply
    parameters: dict        # its bench parameters
    yield_vdd: float        # the mc_yield row's supply
    samples: int            # and its sample count


def locked_tt(kit):
    """The tt corner and the mc_yield row, from the locked limits."""
    limits = crossings.locked_limits(kit.name)
    rows = [row for row in limits["spec"] if row["name"] == "mc_yield"]
    corners = [corner for corner in limits["corner"] if corner["name"] == "tt"]
    assert len(rows) == 1 and len(corners) == 1
    return Locked(corners[0]["vdd"], corners[0]["params"], rows[0]["at"]["vdd"], rows[0]["samples"])


def bench_deck(kit, body, netlists, vdd, parameters, seed=None, planted_mv=0.0, cells=("logamp", "logamp_bench")):
    """A bench at tt and vdd with the kit's mismatch draws on for a seed, or off for None, as
    signoff composes its runs; run it with operating.ngspice for the kit's start-up file. A
    planted offset raises vinp by planted_mv."""
    title, rest = body.split("\n", 1)
    process, _, temp, res = operating.CORNERS[kit.name]["tt"]
    header = operating.corner_header(kit, process, vdd, temp, res, mismatch=seed is not None)
    values = " ".join(f"{name}={value:g}" for name, value in parameters.items() if name not in ("vdd",))
    lines = [title, *header, f".param {values}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".include {netlists / 'spice' / name}.spice" for name in cells]
    if planted_mv:
        assert "Ep vinp cm vd 0 0.5" in rest
        rest = rest.replace("Ep vinp cm vd 0 0.5", f"Ep vinp planted vd 0 0.5\nVplanted planted cm {planted_mv}m")
    return "\n".join(lines) + "\n" + rest


def per_finger(netlist):
    """A netlist with every device of m fingers written as m devices of one finger, as an
    extracted netlist holds them."""
    lines = []
    for line in netlist.splitlines():
        match = re.search(r" m=(\d+)( mult=\d+)?", line)
        if line.startswith("X") and match and int(match.group(1)) > 1:
            name, rest = line.split(" ", 1)
            single = rest.replace(match.group(0), " m=1" + (" mult=1" if match.group(2) else ""))
            lines += [f"{name}_{finger} {single}" for finger in range(int(match.group(1)))]
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"
