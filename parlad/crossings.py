# ============================================================================
# crossings.py: block benches at the crossings of the ranges
# ============================================================================
"""Usage: python3 -m parlad.crossings BENCH [CROSSING ...] [--out build/crossings]

Runs one bench of signoff/parlad.toml, schematic only, at the crossings of
process, passives, supply and temperature that the locked corners leave out.
The header and cell netlist are written as signoff writes them for a corner.
"""
import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from parlad import spice

MODELS = spice.MODELS

# ---------------------------------------------------------------- crossings
#  name            process  passives  temp  vdd   vddd
CROSSINGS = {
    "ss_cold_bcs": ("ss",    "bcs",    -40,  3.0,  1.08),
    "ff_hot_wcs":  ("ff",    "wcs",     85,  3.0,  1.08),
    "ff_cold_wcs": ("ff",    "wcs",    -40,  3.0,  1.08),
    "ff_cold_bcs": ("ff",    "bcs",    -40,  3.6,  1.32),
    "sf_cold_wcs": ("sf",    "wcs",    -40,  3.0,  1.08),
    "sf_hot_wcs":  ("sf",    "wcs",     85,  3.0,  1.08),
    "fs_cold_wcs": ("fs",    "wcs",    -40,  3.0,  1.08),
    "fs_hot_wcs":  ("fs",    "wcs",     85,  3.0,  1.08),
}

# The kit's diodes have no skewed corners, so a skewed crossing takes dio_tt.
DIODES = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff", "sf": "dio_tt", "fs": "dio_tt"}


def header(name, options):
    process, passives, temp, vdd, vddd = CROSSINGS[name]
    return "\n".join([
        f"* {name}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{passives}",
        f".lib {MODELS}/cornerCAP.lib cap_{passives}",
        f".lib {MODELS}/cornerHBT.lib hbt_{passives}",
        f".lib {MODELS}/cornerDIO.lib {DIODES[process]}",
        f".include {MODELS}/sg13g2_bondpad.lib",
        f".option seed=1 {options}",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".param vddd={vddd}",
    ]) + "\n"


def cells_text(cells):
    return "".join(f"* {cell}\n" + Path(f"circuits/{cell}.spice").read_text() for cell in cells)


def deck_text(deck, head):
    """A plain bench deck on the crossing's header, its own cell includes dropped."""
    lines = Path(deck).read_text().splitlines()
    out = [lines[0], head, ".include cells.spice"]
    for line in lines[1:]:
        if re.match(r"^\.include\s+circuits/", line, re.I):
            continue
        if re.match(r"^\.end\s*$", line, re.I):
            out += [line for line in head.splitlines() if line.startswith(".param")]
        out.append(line)
    return "\n".join(out) + "\n"


def run(bench_name, crossing, out, config="signoff/parlad.toml"):
    setup = tomllib.loads(Path(config).read_text())
    bench = next((b for b in setup["bench"] if b["name"] == bench_name), None)
    if bench is None:
        raise ValueError(f"no bench {bench_name} in {config}")
    cells = bench.get("cell") or setup["library"]["cells"]
    cells = [cells] if isinstance(cells, str) else cells
    folder = Path(out) / bench_name / crossing
    folder.mkdir(parents=True, exist_ok=True)
    head = header(crossing, setup.get("spice", {}).get("options", ""))
    (folder / "header.spice").write_text(head)
    (folder / "cells.spice").write_text(cells_text(cells))
    (folder / ".spiceinit").write_text(spice.spiceinit())

    process, _, temp, vdd, vddd = CROSSINGS[crossing]
    if "command" in bench:
        env = dict(os.environ, SIGNOFF_DIR=str(folder.resolve()), SIGNOFF_CORNER=crossing,
                   SIGNOFF_HEADER=str((folder / "header.spice").resolve()),
                   SIGNOFF_NETLIST=str((folder / "cells.spice").resolve()),
                   SIGNOFF_PROCESS=process, SIGNOFF_VDD=str(vdd), SIGNOFF_TEMP=str(temp),
                   SIGNOFF_SEED="1", SIGNOFF_VDDD=str(vddd), ROOT=str(Path.cwd()))
        proc = subprocess.run(bench["command"], shell=True, env=env, capture_output=True, text=True)
    else:
        (folder / "run.sp").write_text(deck_text(bench["deck"], head))
        proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (folder / "run.log").write_text(log)
    figures = re.findall(r"^\s*([a-z]\w*)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
    if proc.returncode != 0 or not figures:
        raise spice.SimulationError(f"{bench_name} at {crossing} failed, see {folder / 'run.log'}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="bench figures at the crossings")
    parser.add_argument("bench")
    parser.add_argument("crossing", nargs="*", default=list(CROSSINGS))
    parser.add_argument("--out", default="build/crossings")
    args = parser.parse_args(argv)
    failed = False
    for crossing in args.crossing:
        try:
            figures = run(args.bench, crossing, args.out)
        except (spice.SimulationError, ValueError) as error:
            print(f"error: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"{args.bench} {crossing}: " + ", ".join(f"{n}={v}" for n, v in figures))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
