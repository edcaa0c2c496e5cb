# ============================================================================
# filterbench.py: whole-filter decks run with step-control retries
# ============================================================================
"""Command bench: run benches/NAME.sp on the corner's header and netlist.

Usage: python3 -m parlad.filterbench response|thd

A whole-filter transient can stop with "timestep too small" a few
nanoseconds after a clock edge, at a time that moves with every change of
step control or pivoting. Such a run is repeated with the next entry of
ATTEMPTS (largest step and pivot threshold), and its figures come from the
first run that completes. Every attempt's CPU time is counted.
"""
import os
import re
import sys
from pathlib import Path

from parlad import measure as ms
from parlad import post
from parlad import spice

LEVELS = ["int1", "int2", "int3", "int4", "int5", "parlad"]
# A changed pivot threshold moves the stop as well as a shorter step does, at
# no cost in speed, so those attempts come first.
ATTEMPTS = [("5n", ""), ("5n", "pivrel=0.1"), ("5n", "pivrel=0.01"), ("5n", "pivrel=0.3"),
            ("2n", ""), ("2n", "pivrel=0.1"), ("1n", ""), ("1n", "pivrel=0.1")]
STOPPED = "Timestep too small"
WAVES = {"response": "response.txt", "thd": "thd.txt"}


def deck(name, header, netlist, attempt, root=None):
    """The bench deck with the corner's models and cells, and the attempt's step control."""
    max_step, options = attempt
    root = Path(root or Path.cwd())
    lines = (root / "benches" / f"{name}.sp").read_text().splitlines()
    out = [lines[0], header, f".include {netlist}"]
    for line in lines[1:]:
        m = re.match(r"^\.include\s+(\S+)", line, re.I)
        if m:
            path = Path(m.group(1))
            if path.parts[0] == "circuits" and path.stem not in LEVELS:
                continue
            line = f".include {root / path}"
        if options and re.match(r"^\.options\b", line, re.I):
            line = f"{line} {options}"
        m = re.match(r"^\.tran\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$", line, re.I)
        if m:
            line = f".tran {m.group(1)} {m.group(2)} {m.group(3)} {max_step}{m.group(5)}"
        out.append(line)
    return "\n".join(out) + "\n"


def run_with_retries(folder, make_deck, expect):
    """Run decks from make_deck(attempt) until one completes; return its folder, CPU time and retries."""
    cpu = 0.0
    for number, attempt in enumerate(ATTEMPTS):
        path = Path(folder) / f"attempt{number}"
        try:
            log = spice.run_in(path, make_deck(attempt), expect=expect)
        except spice.SimulationError:
            log = (path / "run.log").read_text() if (path / "run.log").exists() else ""
            if STOPPED not in log:
                raise
        seconds = post.cpu_seconds(path)
        if seconds is None:
            raise spice.SimulationError(f"no CPU time in {path / 'run.log'}")
        cpu += seconds
        if STOPPED not in log:
            return path, cpu, number
    raise spice.SimulationError(f"every attempt stopped with '{STOPPED}' in {folder}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in WAVES:
        print(f"usage: python3 -m parlad.filterbench {'|'.join(WAVES)}", file=sys.stderr)
        return 2
    name = argv[0]
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ.get("SIGNOFF_VDDD", "1.2"))
    try:
        path, cpu, retries = run_with_retries(folder, lambda step: deck(name, header, netlist, step),
                                              WAVES[name])
        figures = {"response": post.response, "thd": post.thd}[name](path, vdd, vddd)
        if name == "response":
            log = (path / "run.log").read_text()
            for key in ("cm_out_mv", "cm_in_mv"):
                figures[key] = spice.figure(log, key)
    except (ms.MeasurementError, spice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    figures["cpu_s"] = cpu
    figures["retries"] = retries
    spice.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
