# ============================================================================
# trim.py: production trim of the filter gain on transistors
# ============================================================================
"""Command bench: pick the code at 3.3 V and 27 C, hold it at the corner.

Both runs use the corner's process and the same mismatch sample. Prints
gain_db (trimmed, at the corner), pick_db (untrimmed, at the trim point) and
the code. The untrimmed gain at the corner is the response bench's passband_db.
"""
import functools
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from parlad import design as dsg
from parlad import filterbench
from parlad import measure as ms
from parlad import post
from parlad import spice

LEVELS = ["int1", "int2", "int3", "int4", "int5", "parlad"]
TONE_AMPLITUDE = 0.1    # V peak a side
# The band-edge poles (radius 0.975, about 10 us) keep the free response at
# a quarter of its first size at the end of the record, and a denominator
# fitted from so short a record is ill conditioned (trim-regression.md). The
# free modes are taken at the designed poles and fitted together with the
# tone and a quadratic drift over every sample from START.
START = 6.0e-6          # summing nodes within about 75 mV of vcmi by then at ss_hot
STOP = 14.0e-6
SAMPLES = 32            # phase edges from START to STOP
DRIFT = 2               # degree of the drift polynomial
CM_READ = START
NOMINAL_CODE = 15
TRIM_VDD, TRIM_VDDD, TRIM_TEMP = 3.3, 1.2, 27.0   # the trim point of the specification


def summing_error_lines(time):
    """Control lines that print the worst summing-node common mode against vcmi at one instant."""
    lines = [f"let at = mean(time lt {time * 1e6:.3f}u) * length(time)",
             "let ref = v(xdut.vcmi)[at]",
             "let in = vector(5)"]
    lines += [f"let in[{k - 1}] = (v(xdut.xi{k}.sump)[at] + v(xdut.xi{k}.sumn)[at])/2 - ref" for k in range(1, 6)]
    lines += ["let cm_in_start_mv = 1000*vecmax(abs(in))",
              'echo "cm_in_start_mv = $&cm_in_start_mv"']
    return lines


def filter_deck(title, header, netlist, vdd, vddd, code, stop, temp=None, attempt=("5n", "")):
    text = header
    if temp is not None:
        text = re.sub(r"(?m)^\.temp .*$", f".temp {temp}", text)
    text = re.sub(r"(?m)^\.param vdd=.*$", "", text)
    text = re.sub(r"(?m)^\.param vddd=.*$", "", text)
    lines = [title, text, f".include {netlist}"]
    root = Path(os.environ.get("ROOT", Path.cwd()))
    defined = spice.defined_subckts(netlist) if Path(netlist).exists() else set()
    lines += [f".include {root}/circuits/{name}.spice" for name in LEVELS if name not in defined]
    lines += [f".param vdd={vdd} vddd={vddd} code={code}",
              f".include {root}/benches/harness.inc",
              f"VTONE sp incm sin(0 {TONE_AMPLITUDE} 200k)",
              "ETONE sn incm sp incm -1",
              f".options method=gear reltol=1e-3 itl4=60 klu {attempt[1]}",
              f".tran 2n {stop * 1e6:.2f}u 0 {attempt[0]} uic",
              ".control",
              "save v(inp) v(inn) v(outp) v(outn) v(xdut.p1e) v(xdut.vcmi)",
              "save " + " ".join(f"v(xdut.xi{k}.sump) v(xdut.xi{k}.sumn)" for k in range(1, 6)),
              "run",
              "let vid = v(inp) - v(inn)",
              "let vod = v(outp) - v(outn)",
              "wrdata tone.txt vid vod v(xdut.p1e)",
              *summing_error_lines(CM_READ),
              "rusage all",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def at_trim_point(header, vdd, vddd):
    """True when the corner's supplies and temperature are those of the trim point."""
    found = re.findall(r"(?m)^\.temp\s+(\S+)", header)
    if len(found) != 1:
        raise ms.MeasurementError("the corner's header has no single .temp line")
    return (math.isclose(float(found[0]), TRIM_TEMP) and math.isclose(vdd, TRIM_VDD)
            and math.isclose(vddd, TRIM_VDDD))


@functools.lru_cache(maxsize=1)
def design_poles():
    return tuple(complex(p) for p in dsg.poles(dsg.design().integrators))


def steady_tone(samples, f, rate, poles=(), drift=0):
    """Complex amplitude (peak) of the steady tone at f, fitted together with
    the free modes of the given poles and a drift polynomial."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    n = np.arange(count)
    angle = 2 * math.pi * f / rate * n
    columns = [np.cos(angle), np.sin(angle)]
    columns += [(n / count) ** k for k in range(drift + 1)]
    for pole in poles:
        if abs(pole.imag) < 1e-9:
            columns.append(pole.real ** n)
        elif pole.imag > 0:
            mode = pole ** n
            columns += [mode.real, mode.imag]
    if count < 2 * len(columns):
        raise ms.MeasurementError(f"{count} samples are too few for {len(columns)} unknowns")
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    if not np.all(np.isfinite(solution)):
        raise ms.MeasurementError("the tone fit is not finite")
    return complex(solution[0], -solution[1])


def tone_gain_db(folder, vdd):
    """Gain of the steady 200 kHz tone, with the free response at the designed poles."""
    time, data = ms.read_columns(Path(folder) / "tone.txt", 3)
    post.check_supply(time, data[2], vdd, START)
    edges = post.phase_edges(time, data[2], vdd / 2, START, SAMPLES)
    instants = edges - post.SAMPLE_LEAD
    vin = ms.sample(time, data[0], instants)
    vout = ms.sample(time, data[1], instants)
    out = steady_tone(vout, 200e3, post.RATE, design_poles(), DRIFT)
    tone_in = steady_tone(vin, 200e3, post.RATE)
    if abs(tone_in) == 0:
        raise ms.MeasurementError("no input tone")
    return 20 * math.log10(abs(out / tone_in))


def run(folder, name, make_deck):
    try:
        return filterbench.run_with_retries(Path(folder) / name, make_deck, "tone.txt")
    except spice.SimulationError as error:
        raise ms.MeasurementError(str(error))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ.get("SIGNOFF_VDDD", "1.2"))
    try:
        pick_dir, pick_cpu, _ = run(folder, "pick", lambda step: filter_deck(
            "Parlad trim point: 3.3 V, 27 C, code 15", header, netlist, TRIM_VDD, TRIM_VDDD,
            NOMINAL_CODE, STOP, temp=TRIM_TEMP, attempt=step))
        pick_db = tone_gain_db(pick_dir, 3.3)
        starts = {"pick": spice.figure((pick_dir / "run.log").read_text(), "cm_in_start_mv")}
        code = ms.pick_code(pick_db)
        if code == NOMINAL_CODE and at_trim_point(header, vdd, vddd):
            # The corner is the trim point and the code did not move, so the
            # hold run would repeat the pick run: its gain is the trimmed gain.
            gain_db, hold_cpu = pick_db, 0.0
        else:
            hold_dir, hold_cpu, _ = run(folder, "hold", lambda step: filter_deck(
                f"Parlad trimmed at the corner: code {code}", header, netlist, vdd, vddd, code, STOP,
                attempt=step))
            gain_db = tone_gain_db(hold_dir, vdd)
            starts["hold"] = spice.figure((hold_dir / "run.log").read_text(), "cm_in_start_mv")
        _, cm_start = ms.worst(starts, lowest=False)
    except (ms.MeasurementError, spice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    spice.print_figures({"pick_db": pick_db, "code": code, "gain_db": gain_db, "cpu_s": pick_cpu + hold_cpu,
                         "hold_run": 0 if hold_cpu == 0.0 else 1, "cm_in_start_mv": cm_start})
    return 0


if __name__ == "__main__":
    sys.exit(main())
