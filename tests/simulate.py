import os
import pathlib
import shutil
import subprocess
from contextlib import contextmanager

import pytest

from tiles.logamp import decks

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
def bench_deck(kit, body, netlists, vdd, parameters, seed=None, planted_mv=0.0, cells=("logamp", "logamp_bench")):
    """decks.bench_deck, and a planted offset raises vinp by planted_mv."""
    if planted_mv:
        assert "Ep vinp cm vd 0 0.5" in body
        body = body.replace("Ep vinp cm vd 0 0.5", f"Ep vinp planted vd 0 0.5\nVplanted planted cm {planted_mv}m")
    return decks.bench_deck(kit, body, netlists, vdd, parameters, seed, cells)
