# ============================================================================
# trim.py: production trim of the filter gain on transistors
# ============================================================================
"""Command bench: pick the code at 3.3 V and 27 C, hold it at the corner.

Both runs use the corner's process and the same mismatch sample. Prints
gain_db (trimmed, at the corner), pick_db (untrimmed, at the trim point) and
the code. The untrimmed gain at the corner is the response bench's passband_db.
"""
import math
import os
import re
import sys
from pathlib import Path

from parlad import filterbench
from parlad import measure as ms
from parlad import post
from parlad import spice

LEVELS = ["int1", "int2", "int3", "int4", "int5", "parlad"]
TONE_AMPLITUDE = 0.1    # V peak a side
START = 4.5e-6          # first sample used: summing nodes within about 100 mV of vcmi by then
WINDOW = 20             # samples, one period of 200 kHz
LEAD = 10               # samples ahead of the window for deflation
CM_READ = 4.5e-6        # summing nodes read late in phi2 at the first sample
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


def tone_gain_db(folder, vdd):
    """Gain of the steady 200 kHz tone, with the free response fitted from the record."""
    time, data = ms.read_columns(Path(folder) / "tone.txt", 3)
    post.check_supply(time, data[2], vdd, START)
    edges = post.phase_edges(time, data[2], vdd / 2, START, WINDOW + LEAD)
    instants = edges - post.SAMPLE_LEAD
    vin = ms.sample(time, data[0], instants)
    vout = ms.sample(time, data[1], instants)
    a = ms.tone_denominator(vout, [200e3], post.RATE)
    out = ms.steady_tones(vout, [200e3], post.RATE, a, WINDOW)[0]
    return 20 * math.log10(abs(out / ms.tone(vin[-WINDOW:], 200e3, post.RATE)))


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
    stop = START + (WINDOW + LEAD + 2) * post.PERIOD
    try:
        pick_dir, pick_cpu, _ = run(folder, "pick", lambda step: filter_deck(
            "Parlad trim point: 3.3 V, 27 C, code 15", header, netlist, TRIM_VDD, TRIM_VDDD,
            NOMINAL_CODE, stop, temp=TRIM_TEMP, attempt=step))
        pick_db = tone_gain_db(pick_dir, 3.3)
        starts = {"pick": spice.figure((pick_dir / "run.log").read_text(), "cm_in_start_mv")}
        code = ms.pick_code(pick_db)
        if code == NOMINAL_CODE and at_trim_point(header, vdd, vddd):
            # The corner is the trim point and the code did not move, so the
            # hold run would repeat the pick run: its gain is the trimmed gain.
            gain_db, hold_cpu = pick_db, 0.0
        else:
            hold_dir, hold_cpu, _ = run(folder, "hold", lambda step: filter_deck(
                f"Parlad trimmed at the corner: code {code}", header, netlist, vdd, vddd, code, stop,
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
