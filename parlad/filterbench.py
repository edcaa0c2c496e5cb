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
import math
import re
import sys
from pathlib import Path

from parlad import measure as ms
from parlad import model
from parlad import post
from parlad import spice

LEVELS = ["int1", "int2", "int3", "int4", "int5", "parlad"]
# The first attempt doubles the truncation-error tolerance (trtol 14). On a
# 25 us record at tt it moved no sample by more than 0.1 mV and f0 by
# 0.004%, for about a fifth less CPU. Two looser settings were taken out
# again: a trtol of 20 left a phase edge of the THD record at ss_hot 0.28 ns
# off the 4 MHz grid, and voltage and current tolerances of 10 uV and 0.1 nA
# read the THD of tt_sample_3 at -67.3 dB where trtol 14 alone reads
# -85.4 dB. A changed pivot threshold moves a stop as well as a shorter step
# does, at no cost in speed, so the first retry changes that.
ATTEMPTS = [("5n", "trtol=14"), ("5n", "trtol=14 pivrel=0.1"), ("5n", ""), ("5n", "pivrel=0.1"),
            ("5n", "pivrel=0.01"), ("5n", "pivrel=0.3"), ("2n", ""), ("2n", "pivrel=0.1"), ("1n", ""),
            ("1n", "pivrel=0.1")]
STOPPED = "Timestep too small"
WAVES = {"response": "response.txt", "thd": "thd.txt"}

# Figures that each deck prints itself as 'name = value'
DECK_FIGURES = {
    "response": ["cm_out_mv", "cm_in_start_mv", "cm_in_mv", "vcm_shift_mv", "vcm_ripple_mv", "vcmi_v"],
    "thd":      ["cm_in_start_mv", "cm_in_mv"],
}
SUPPLIES = ("vdd", "vddd")


def strip_supplies(line):
    """A .param line without its vdd and vddd, or None when nothing is left."""
    if not re.match(r"^\.param\b", line, re.I):
        return line
    kept = [item for item in re.findall(r"\w+\s*=\s*\S+", line[len(".param"):])
            if item.split("=")[0].strip().lower() not in SUPPLIES]
    return ".param " + " ".join(kept) if kept else None


def supplies(text):
    """The value that the last .param of vdd and of vddd gives in a deck."""
    found = {}
    for line in text.splitlines():
        if re.match(r"^\.param\b", line, re.I):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                if name.lower() in SUPPLIES:
                    try:
                        found[name.lower()] = float(value)
                    except ValueError:
                        raise ms.MeasurementError(f"{name} is set to {value}, which is not a number")
    return found


def deck(name, header, netlist, attempt, root=None):
    """The bench deck with the corner's models and cells, and the attempt's step control."""
    max_step, options = attempt
    root = Path(root or Path.cwd())
    lines = (root / "benches" / f"{name}.sp").read_text().splitlines()
    # A drawn integrator arrives extracted in the cell netlist.
    defined = spice.defined_subckts(netlist) if Path(netlist).exists() else set()
    out = [lines[0], header, f".include {netlist}"]
    for line in lines[1:]:
        m = re.match(r"^\.include\s+(\S+)", line, re.I)
        if m:
            path = Path(m.group(1))
            if path.parts[0] == "circuits" and (path.stem not in LEVELS or path.stem in defined):
                continue
            line = f".include {root / path}"

        # The bench's own supplies would override the corner's header.
        line = strip_supplies(line)
        if line is None:
            continue

        if options and re.match(r"^\.options\b", line, re.I):
            line = f"{line} {options}"
        m = re.match(r"^\.tran\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$", line, re.I)
        if m:
            line = f".tran {m.group(1)} {m.group(2)} {m.group(3)} {max_step}{m.group(5)}"
        out.append(line)
    return "\n".join(out) + "\n"


def deck_figures(name, log):
    """Every figure of DECK_FIGURES that the deck printed; a missing one fails."""
    try:
        return {key: spice.figure(log, key) for key in DECK_FIGURES[name]}
    except spice.SimulationError as error:
        raise ms.MeasurementError(str(error))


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
    folder, header, netlist, vdd, vddd = spice.bench_inputs()
    try:
        given = supplies(deck(name, header, netlist, ATTEMPTS[0])).get("vdd")
        if given is None or not math.isclose(given, vdd, rel_tol=1e-6):
            raise ms.MeasurementError(f"the deck sets vdd to {given} V, the corner's supply is {vdd} V")
        path, cpu, retries = run_with_retries(folder, lambda step: deck(name, header, netlist, step),
                                              WAVES[name])
        figures = {"response": post.response, "thd": post.thd}[name](path, vdd, vddd)
        figures.update(deck_figures(name, (path / "run.log").read_text()))

        # The model runs after the transistors, on OTA figures from block runs at this corner.
        if name == "response":
            figures.update(model.model_figures(folder, header, netlist, vdd, vddd, figures["f0_khz"] * 1e3))
    except (ms.MeasurementError, spice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    figures["cpu_s"] = cpu
    figures["retries"] = retries
    spice.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
