# ============================================================================
# spice.py: ngspice runs for the design scripts
# ============================================================================
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
OSDI = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"

CORNER_LIBS = {
    "tt": ("mos_tt", "res_typ", "cap_typ"),
    "ss": ("mos_ss", "res_wcs", "cap_wcs"),
    "ff": ("mos_ff", "res_bcs", "cap_bcs"),
}


class SimulationError(RuntimeError):
    pass


def header(process="tt", temp=27.0):
    mos, res, cap = CORNER_LIBS[process]
    return "\n".join([
        f".lib {MODELS}/cornerMOShv.lib {mos}",
        f".lib {MODELS}/cornerRES.lib {res}",
        f".lib {MODELS}/cornerCAP.lib {cap}",
        f".temp {temp}",
    ]) + "\n"


def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        lines.append(f"osdi {OSDI / name}")
    return "\n".join(lines) + "\n"


def run(deck_text, folder, name="run", timeout=600):
    """Run one deck in its own folder on one thread and return the log text."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                          text=True, timeout=timeout)
    log = proc.stdout + proc.stderr
    (folder / f"{name}.log").write_text(log)
    if proc.returncode != 0 or "Error" in log and "fatal" in log.lower():
        raise SimulationError(f"ngspice failed in {folder}: see {name}.log")
    return log


def run_in(folder, text, expect=None):
    """Run a deck as run.sp in its own folder and return the log text.

    A non-zero exit, or a missing output file named by expect, is an error.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(text)
    proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (folder / "run.log").write_text(log)
    if proc.returncode != 0 or (expect and not (folder / expect).exists()):
        raise SimulationError(f"ngspice failed in {folder}")
    return log


def defined_subckts(netlist):
    """Names of the subcircuits that a cell netlist defines, in lower case."""
    return {name.lower() for name in re.findall(r"(?mi)^\.subckt\s+(\S+)", Path(netlist).read_text())}


def bench_inputs():
    """Run folder, header text, cell netlist, VDD and vddd that sign-off gives a bench command."""
    return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]).read_text(),
            os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]),
            float(os.environ.get("SIGNOFF_VDDD", "1.2")))


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def figure(log, name):
    """A 'name = value' line of a log; a missing one is an error."""
    found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not found:
        raise SimulationError(f"{name} was not printed")
    value = float(found[-1])
    if not math.isfinite(value):
        raise SimulationError(f"{name} is {value}")
    return value
