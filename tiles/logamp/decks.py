import os
import pathlib
import re
import shutil
import subprocess

# tt on each kit: process, supply, temperature and the passives' corner
TYPICAL = {"sky130": ("tt", 1.8, 27, "typical"), "sg13g2": ("tt", 1.2, 27, "typ")}
SKY130_FILES = ("continuous/parameters_fet_{process}.spice", "continuous/parameters_res_{res_short}.spice",
                "continuous/parameters_cap_{res_short}.spice", "continuous/models_global.spice",
                "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
                "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
                "corners/{process}.spice", "corners/{process}/specialized_cells.spice",
                "rescap/res_{res}__cap_{res}.spice", "rescap/res_{res}__cap_{res}__lin.spice")


# The amplifier on a steady supply, with ibias from the bandgap stand-in
DUT = ("Xdut vinp vinn voutp voutn ibias vdd 0 logamp",
       "Vsup vdd 0 {vdd}",
       "Vbg vbg 0 {logamp_vbg}",
       "Vsense vbg vr 0",
       "Xref vr 0 0 logamp_standin",
       "Fout vdd ibias Vsense 1")


class StudyError(Exception):
    pass


def corner_header(kit, process, vdd, temp, res, mismatch=False):
    """Model lines of one corner, with only that corner's sections. With mismatch, the kit's
    mismatch draws are on, and the deck must set its seed."""
    if kit.name == "sg13g2":
        return sg13g2_header(kit, process, vdd, temp, res, mismatch)
    if kit.name != "sky130":
        raise StudyError(f"no corner header for kit {kit.name} yet")
    root = kit_root(kit) / "combined"
    switches = [f"MC_MM_SWITCH={int(mismatch)}", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1",
                "mismatch_factor=1"]
    lines = [f".param {switch}" for switch in switches]
    res_short = {"typical": "nom"}.get(res, res)
    for pattern in SKY130_FILES:
        path = root / pattern.format(process=process, res=res, res_short=res_short)
        if not path.is_file():
            raise StudyError(f"no model file {path}")
        lines.append(f".include {path}")
    return lines + [f".temp {temp:g}", f".param vdd={vdd:g}"]


def sg13g2_header(kit, process, vdd, temp, res, mismatch=False):
    """The MOS corner's section of cornerMOSlv and the resistor corner's section of cornerRES, as
    signoff composes an SG13G2 corner; with mismatch, their _mismatch sections."""
    models = kit_root(kit) / "ngspice/models"
    lines = []
    suffix = "_mismatch" if mismatch else ""
    for library, section in (("cornerMOSlv.lib", f"mos_{process}{suffix}"), ("cornerRES.lib", f"res_{res}{suffix}")):
        path = models / library
        if not path.is_file():
            raise StudyError(f"no model file {path}")
        if not re.search(rf"^\.lib\s+{section}\s*$", path.read_text(), re.M | re.I):
            raise StudyError(f"{path} has no section {section}")
        lines.append(f".lib {path} {section}")
    return lines + [f".temp {temp:g}", f".param vdd={vdd:g}"]


# The kit's ngspice start-up file: SKY130's sets the compatibility mode, SG13G2's loads the
# compiled PSP and resistor models from $PDK_ROOT/$PDK
SPINIT = {"sky130": "ngspice/spinit", "sg13g2": "ngspice/.spiceinit"}


def environment(kit):
    # ngspice's own OpenMP threads sleep while they wait, rather than spin on cores that other
    # runs need
    return dict(os.environ, OMP_NUM_THREADS="1", OMP_WAIT_POLICY="PASSIVE", PDK=kit.pdk,
                PDK_ROOT=str(kit_root(kit).parent.parent))


def kit_root(kit):
    return pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / kit.pdk / "libs.tech"


def spinit_path(kit):
    spinit = kit_root(kit) / SPINIT[kit.name]
    if not spinit.is_file():
        raise StudyError(f"no {spinit}")
    return spinit


def ngspice(kit, text, folder):
    """One deck in its run folder with the kit's start-up file, as signoff's runs have it.
    Returns ngspice's output, also left in folder/run.log; a failed run raises StudyError."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spinit_path(kit), folder / ".spiceinit")
    (folder / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                            env=environment(kit))
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    if result.returncode != 0 or re.search(r"^Error", output, re.M):
        raise StudyError(f"ngspice failed in {folder}, see {folder / 'run.log'}")
    return output


def bench_deck(kit, body, netlists, vdd, parameters, seed=None, cells=("logamp", "logamp_bench")):
    """A bench at tt and vdd with the kit's mismatch draws on for a seed, or off for None, as
    signoff composes its runs; run it with ngspice() for the kit's start-up file."""
    title, rest = body.split("\n", 1)
    process, _, temp, res = TYPICAL[kit.name]
    header = corner_header(kit, process, vdd, temp, res, mismatch=seed is not None)
    values = " ".join(f"{name}={value:g}" for name, value in parameters.items() if name != "vdd")
    lines = [title, *header, f".param {values}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".include {pathlib.Path(netlists).resolve() / 'spice' / name}.spice" for name in cells]
    return "\n".join(lines) + "\n" + rest
