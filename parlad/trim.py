# ============================================================================
# trim.py: production trim of the filter gain on transistors
# ============================================================================
"""Command bench: pick the code at 3.3 V and 27 C, hold it at the corner.

Usage: python3 -m parlad.trim, as a sign-off bench

Every run uses the corner's process and the same mismatch sample. The
untrimmed gain at the corner is the response bench's passband_db. At tt
without mismatch the bench also runs the shifted case beside its own pick:
capacitors beside INT1's input branches in its own copy of the cell netlist,
a stimulus of the bench that raises the untrimmed gain by about 1.5 dB,
trimmed by the same procedure (figures shift_*).
"""
import concurrent.futures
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
from parlad import netlist as net
from parlad import post
from parlad import spice

LEVELS = ["int1", "int2", "int3", "int4", "int5", "parlad"]
TONE_AMPLITUDE = 0.1    # V peak a side
# The band-edge pole pairs sit 17.5 kHz either side of the tone and decay
# with a time constant of about 10 us, so over a short record their free
# response can hardly be told from the tone. The reading fits the pairs
# freely, started from the setting's design poles, together with the tone, a
# constant and one slow real mode. On a 30 us record at tt the gain read
# with free pairs up to 14 us was 0.87 dB off, up to 20 us 0.004 dB and up to
# 22 us 0.0002 dB, so the record runs to 22 us.
START = 6.0e-6          # summing nodes within about 75 mV of vcmi by then at ss_hot
STOP = 22.0e-6
SAMPLES = 64            # phase edges from START to STOP
CM_READ = START
NOMINAL_CODE = 15
TRIM_VDD, TRIM_VDDD, TRIM_TEMP = 3.3, 1.2, 27.0   # the trim point of the specification

# A fitted pair further than this from where it started means that the record
# cannot place it, and the reading fails rather than return a wrong gain.
POLE_SHIFT_LIMIT = 0.05     # relative, frequency of a pair
RADIUS_SHIFT_LIMIT = 0.01
SLOW_RADII = np.concatenate([np.linspace(0.80, 0.99, 20), [0.992, 0.994, 0.996, 0.998]])
SLOW_RADIUS_LIMIT = 0.998

# Stimulus of the shifted case: ten units of the trim array beside each input
# branch raise the gain by 20 log10((C0 + 15 + 10) / (C0 + 15)), about 1.5 dB.
SHIFT_UNITS = 10
SHIFT_CORNER = "tt"         # the shifted case runs at this corner, without mismatch
SHIFT_PREFIX = "XSHIFT"


# ---------------------------------------------------------------- deck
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


# ---------------------------------------------------------------- shifted-case stimulus
def input_branch_nets(integrator=None):
    """(left, right) plate nets of INT1's input branches on both halves, as parlad.netlist names them."""
    integrator = integrator or dsg.design().integrators[0]
    nets = []
    for index, branch in enumerate(integrator.branches, 1):
        if branch.source != "in":
            continue
        group = "dir" if branch.kind in ("direct", "damping") else "del"
        nets += [(f"l{index}{half}", f"r{group}{half}") for half in ("p", "n")]
    if not nets:
        raise ms.MeasurementError("INT1 has no input branch")
    return nets


def shift_lines(units=SHIFT_UNITS, trim_unit=None):
    """Unit cells of the trim array beside each input branch, top plate on the summing side."""
    side = net.fmt_um(net.side_um(trim_unit or dsg.design().trim_unit))
    lines = ["* bench stimulus: gain shifted high for the trim procedure"]
    for left, right in input_branch_nets():
        lines += [f"{SHIFT_PREFIX}_{left.upper()}_{k:02d} {right} {left} cap_cmim w={side} l={side}"
                  f"   $ one trim-array unit" for k in range(1, units + 1)]
    return lines


def shifted_netlist(source, target, units=SHIFT_UNITS):
    """Copy a cell netlist with the stimulus inserted at the end of the int1 subcircuit."""
    text = Path(source).read_text()
    found = list(re.finditer(r"(?ims)^\.subckt\s+int1\s.*?(^\.ends\b[^\n]*)", text))
    if len(found) != 1:
        raise ms.MeasurementError(f"{source} does not hold exactly one int1 subcircuit")
    body = found[0].group(0)
    for left, right in input_branch_nets():
        for name in (left, right):
            if not re.search(rf"(?im)\s{name}(\s|$)", body):
                raise ms.MeasurementError(f"net {name} is not in the int1 subcircuit of {source}")
    end = found[0].start(1)
    text = text[:end] + "\n".join(shift_lines(units)) + "\n" + text[end:]
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(text)
    return Path(target)


# ---------------------------------------------------------------- reading
@functools.lru_cache(maxsize=1)
def design_poles():
    """Poles of the narrow setting as designed."""
    return tuple(complex(p) for p in dsg.poles(dsg.design().integrators))


def tone_columns(count, f, rate, poles=(), slow=(), drift=0):
    """Tone, drift polynomial, free modes of the poles (upper half plane and real) and slow modes."""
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
    columns += [radius ** n for radius in slow]
    return np.column_stack(columns)


def steady_tone(samples, f, rate, poles=(), drift=0):
    """Complex amplitude (peak) of the steady tone at f, fitted together with
    the free modes of the given poles and a drift polynomial."""
    samples = np.asarray(samples, dtype=float)
    matrix = tone_columns(len(samples), f, rate, poles, drift=drift)
    if len(samples) < 2 * matrix.shape[1]:
        raise ms.MeasurementError(f"{len(samples)} samples are too few for {matrix.shape[1]} unknowns")
    solution, *_ = np.linalg.lstsq(matrix, samples, rcond=None)
    if not np.all(np.isfinite(solution)):
        raise ms.MeasurementError("the tone fit is not finite")
    return complex(solution[0], -solution[1])


def free_pole_tone(samples, f, rate, poles, slow_radii=SLOW_RADII, iterations=200):
    """Tone at f with the pole pairs fitted, started from poles.

    The record is modelled as the tone, a constant, one slow real mode and the
    free modes of every pole: pairs (upper half plane) move, real poles stay
    where given. Levenberg-Marquardt on the radii and angles of the pairs and
    the slow radius is started once from each of slow_radii and the lowest
    residual is kept. Returns the complex amplitude (peak), the fitted pairs,
    the slow radius and the rms residual.
    """
    y = np.asarray(samples, dtype=float)
    count = len(y)
    pairs = [complex(p) for p in poles if complex(p).imag > 1e-9]
    fixed = [complex(p) for p in poles if abs(complex(p).imag) <= 1e-9]
    if not pairs:
        raise ms.MeasurementError("no pole pair to start the fit from")
    unknowns = 4 + 4 * len(pairs) + len(fixed) + 1
    if count < 2 * unknowns:
        raise ms.MeasurementError(f"{count} samples are too few for {unknowns} unknowns")

    def unpack(x):
        return [x[2 * k] * np.exp(1j * x[2 * k + 1]) for k in range(len(pairs))], x[-1]

    def residual(x):
        moved, radius = unpack(x)
        matrix = tone_columns(count, f, rate, moved + fixed, [radius])
        solution, *_ = np.linalg.lstsq(matrix, y, rcond=None)
        return y - matrix @ solution, solution

    def allowed(x):
        moved, radius = unpack(x)
        return all(abs(p) < 1 for p in moved) and 0 < radius <= SLOW_RADIUS_LIMIT

    start = [v for p in pairs for v in (abs(p), np.angle(p))]
    best = None
    for slow in slow_radii:
        x = np.array(start + [slow], dtype=float)
        x, (error, solution), cost = ms.levenberg_marquardt(residual, x, allowed, iterations, robust=True)
        if best is None or cost < best[0]:
            best = (cost, x, solution)
    cost, x, solution = best
    if not np.all(np.isfinite(solution)):
        raise ms.MeasurementError("the tone fit is not finite")
    fitted, radius = unpack(x)
    return complex(solution[0], -solution[1]), fitted, radius, math.sqrt(cost / count)


def check_pairs(fitted, started):
    """Fail when a fitted pair lies further from its start than the record can place it."""
    for pole, start in zip(fitted, started):
        shift = abs(np.angle(pole) / np.angle(start) - 1)
        if shift > POLE_SHIFT_LIMIT or abs(abs(pole) - abs(start)) > RADIUS_SHIFT_LIMIT:
            raise ms.MeasurementError(
                f"a pole pair was fitted at radius {abs(pole):.4f}, {np.angle(pole) * post.RATE / 2e3 / math.pi:.1f} kHz, "
                f"too far from {abs(start):.4f}, {np.angle(start) * post.RATE / 2e3 / math.pi:.1f} kHz")


def tone_reading(folder, vdd, poles=None):
    """Gain in dB of the steady 200 kHz tone, with the fitted pole pairs and slow radius."""
    poles = design_poles() if poles is None else tuple(complex(p) for p in poles)
    time, data = ms.read_columns(Path(folder) / "tone.txt", 3)
    post.check_supply(time, data[2], vdd, START)
    edges = post.phase_edges(time, data[2], vdd / 2, START, SAMPLES)
    instants = edges - post.SAMPLE_LEAD
    vin = ms.sample(time, data[0], instants)
    vout = ms.sample(time, data[1], instants)
    out, fitted, slow, _ = free_pole_tone(vout, 200e3, post.RATE, poles)
    check_pairs(fitted, [p for p in poles if p.imag > 1e-9])
    tone_in = steady_tone(vin, 200e3, post.RATE)
    if abs(tone_in) == 0 or abs(out) == 0:
        raise ms.MeasurementError("no tone")
    return 20 * math.log10(abs(out / tone_in)), fitted, slow


def tone_gain_db(folder, vdd, poles=None):
    """Gain of the steady 200 kHz tone; poles are the setting's design poles (narrow by default)."""
    return tone_reading(folder, vdd, poles)[0]


# ---------------------------------------------------------------- pick
def effective_c0():
    """C0 in units of the trim LSB, with the drawn input branch's wiring beside it."""
    return dsg.TRIM_C0 + dsg.INPUT_WIRING / dsg.design().trim_unit


def pick(gain_db, code=NOMINAL_CODE, c0=None):
    """Code for 0 dB from a gain measured with the given code."""
    return ms.pick_code(gain_db, nominal=code, c0=effective_c0() if c0 is None else c0, bits=dsg.TRIM_BITS)


def pick_beside(gain_db, c0=None):
    """Code for 0 dB if the whole error read at the nominal code is capacitance beside the input branch."""
    c0 = effective_c0() if c0 is None else c0
    if not math.isfinite(gain_db):
        raise ms.MeasurementError("gain is not a number")
    extra = (c0 + NOMINAL_CODE) * (10 ** (gain_db / 20) - 1)
    return min(max(round(NOMINAL_CODE - extra), 0), 2 ** dsg.TRIM_BITS - 1)


# Below this many codes between the two readings their ratio places C0 too
# loosely, and the drawn C0 is used.
REPICK_MIN_STEP = 3


def repick(pick_db, first, verify_db):
    """Code for 0 dB from the gains read at the nominal code and at the first pick.

    The two readings give the C0 that the input branch really has, so a gain
    error from capacitance beside it is corrected in full.
    """
    c0 = None
    if abs(first - NOMINAL_CODE) >= REPICK_MIN_STEP:
        ratio = 10 ** ((pick_db - verify_db) / 20)
        c0 = (NOMINAL_CODE - ratio * first) / (ratio - 1) if ratio != 1 else math.inf
        if not (math.isfinite(c0) and 0 < c0 < 4 * effective_c0()):
            raise ms.MeasurementError(f"{pick_db:.3f} dB at code {NOMINAL_CODE} and {verify_db:.3f} dB at code "
                                      f"{first} do not follow the trim array")
    return pick(verify_db, first, c0)


# ---------------------------------------------------------------- runs
def run(folder, name, make_deck):
    """One transient with step-control retries: (folder, CPU seconds, retries)."""
    try:
        return filterbench.run_with_retries(Path(folder) / name, make_deck, "tone.txt")
    except spice.SimulationError as error:
        raise ms.MeasurementError(str(error))


def side_by_side(folder, jobs):
    """Run the (name, make_deck) jobs at once, one ngspice process each; results in order."""
    if len(jobs) == 1:
        return [run(folder, *jobs[0])]
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = [pool.submit(run, folder, *job) for job in jobs]
        return [future.result() for future in futures]


def cm_start(path):
    try:
        return spice.figure((Path(path) / "run.log").read_text(), "cm_in_start_mv")
    except spice.SimulationError as error:
        raise ms.MeasurementError(str(error))


def procedure(folder, header, netlist, vdd, vddd):
    """Pick at the trim point, verify the picked code there, and hold it at the corner.

    A gain error read at code 15 may scale the whole gain (capacitor ratios,
    OTA gain) or come from capacitance beside the input branch, which the
    trim array cannot tell apart from C0. The two causes give two codes
    (a 1.5 dB error from capacitance beside the branch is only 84% corrected
    by the first), so both are read at the trim point side by side and the
    code is picked again from the reading farther from code 15 and the one
    at 15. A picked code that was read is not run again. Away from the trim
    point each trim-point run goes side by side with a hold run at the
    corner at the same code.
    """
    trim_point = at_trim_point(header, vdd, vddd)

    def at_point(code):
        return lambda step: filter_deck(f"Parlad trim point: 3.3 V, 27 C, code {code}", header, netlist,
                                        TRIM_VDD, TRIM_VDDD, code, STOP, temp=TRIM_TEMP, attempt=step)

    def at_corner(code):
        return lambda step: filter_deck(f"Parlad trimmed at the corner: code {code}", header, netlist,
                                        vdd, vddd, code, STOP, attempt=step)

    # A run at the trim point is also the hold run there.
    held, point, rounds = {}, {}, []

    def measure(codes, names):
        jobs = [(name, at_point(code)) for name, code in zip(names, codes)]
        if not trim_point:
            jobs += [(f"hold_{code}", at_corner(code)) for code in codes]
        results = side_by_side(folder, jobs)
        rounds.append(len(jobs))
        for code, result in zip(codes, results):
            point[code] = (result, tone_gain_db(result[0], TRIM_VDD))
        holds = results if trim_point else results[len(codes):]
        held.update(zip(codes, holds))

    def hold(code):
        if trim_point:
            measure([code], [f"hold_{code}"])
        else:
            held[code], = side_by_side(folder, [(f"hold_{code}", at_corner(code))])
            rounds.append(1)

    measure([NOMINAL_CODE], ["pick"])
    pick_run, pick_db = point[NOMINAL_CODE]
    first, beside = pick(pick_db), pick_beside(pick_db)
    tried = sorted({first, beside} - {NOMINAL_CODE}, key=lambda code: abs(code - NOMINAL_CODE), reverse=True)
    code, verify_code = NOMINAL_CODE, NOMINAL_CODE
    if tried:
        measure(tried, ["verify", "verify_near"][:len(tried)])
        verify_code = tried[0]
        code = repick(pick_db, verify_code, point[verify_code][1])
    if code not in held:
        hold(code)
    hold_run = held[code]
    gain_db = tone_gain_db(hold_run[0], vdd)

    # At the trim point the hold run is one of the readings.
    runs = {id(result): result for result in [run for run, _ in point.values()] + list(held.values())}
    separate_hold = hold_run is not pick_run
    verify_runs = [point[c][0] for c in tried if point[c][0] is not hold_run]
    starts = {"pick": cm_start(pick_run[0]), "hold": cm_start(hold_run[0])}
    _, worst_start = ms.worst(starts, lowest=False)
    return {"pick_db": pick_db, "first_code": first, "beside_code": beside,
            "verify_db": point[verify_code][1], "code": code, "gain_db": gain_db,
            "cpu_s": sum(result[1] for result in runs.values()),
            "pick_cpu_s": pick_run[1], "verify_cpu_s": sum(run[1] for run in verify_runs),
            "hold_cpu_s": hold_run[1] if separate_hold else 0.0,
            "pick_retries": pick_run[2], "verify_retries": sum(run[2] for run in verify_runs),
            "hold_retries": hold_run[2] if separate_hold else 0,
            "runs": len(runs), "rounds": len(rounds),
            "hold_run": 1 if separate_hold else 0, "cm_in_start_mv": worst_start}


def shifted_figures(folder, header, netlist, vdd, vddd):
    """The procedure in its own folder on a copy of the cells with the stimulus beside INT1's input branches."""
    folder = Path(folder) / "shifted"
    copy = shifted_netlist(netlist, folder / "cells_shifted.spice")
    figures = procedure(folder, header, str(copy), vdd, vddd)
    out = {f"shift_{name}": figures[name] for name in (
        "pick_db", "first_code", "beside_code", "verify_db", "code", "gain_db", "cpu_s", "pick_cpu_s",
        "verify_cpu_s", "hold_cpu_s", "pick_retries", "verify_retries", "hold_retries", "runs", "rounds")}
    out["shift_code_drop"] = NOMINAL_CODE - figures["code"]
    return out


def trim_figures(folder, header, netlist, vdd, vddd, shifted=False):
    """The procedure at the corner; with shifted, the shifted case side by side with it.

    The shifted case is a chain of two rounds of runs. It goes with the trim
    bench at tt, which starts among the first whole-filter benches, so that
    the chain does not trail the rest of a sign-off run.
    """
    if not shifted:
        return procedure(folder, header, netlist, vdd, vddd)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        own = pool.submit(procedure, folder, header, netlist, vdd, vddd)
        shift = pool.submit(shifted_figures, folder, header, netlist, vdd, vddd)
        return own.result() | shift.result()


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m parlad.trim (a sign-off bench: reads SIGNOFF_DIR, _HEADER, _NETLIST, _VDD, "
              "_VDDD, _CORNER and _SEED)", file=sys.stderr)
        return 2
    try:
        folder, header, netlist, vdd, vddd = spice.bench_inputs()
        shifted = os.environ.get("SIGNOFF_CORNER") == SHIFT_CORNER and not os.environ.get("SIGNOFF_SEED")
        figures = trim_figures(folder, header, netlist, vdd, vddd, shifted)
    except (KeyError, ValueError, ms.MeasurementError, spice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    spice.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
