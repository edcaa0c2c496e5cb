# ============================================================================
# post.py: figures from the waveforms of the filter benches
# ============================================================================
"""Usage: python3 -m parlad.post response|thd [--dir DIR]

Reads the wrdata file that the bench wrote in $SIGNOFF_DIR and prints
figures as 'name = value'. Any missing or garbled input exits non-zero.
"""
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from parlad import design as dsg
from parlad import measure as ms
from parlad import spice

RATE = 4e6
PERIOD = 1 / RATE
RESPONSE_START = 5.5e-6    # summing nodes within about 60 mV of vcmi by then
# The band-edge pole pairs lie 35 kHz apart, so their beat takes 113 samples.
# A record shorter than about half of it cannot tell the two pairs apart, and
# a fraction of a microvolt of error then moves f0 by tenths of a percent.
RESPONSE_SAMPLES = 72
# The tone builds up with the slowest poles of the band edges (radius 0.975,
# about 10 us), and the output comes within 6% of its steady amplitude only
# after 14 us; the distortion is read there, over one period of 200 kHz, over
# which the harmonics up to 1.8 MHz are orthogonal.
THD_START = 14e-6
THD_SAMPLES = 20
# The free response is fitted with the fundamental and the lowest harmonics
# in the model, since a harmonic left in the residual biases the poles.
THD_FIT_HARMONICS = 3
# Each sample is read 1.5 ns before p1e falls through half its swing. The
# output is flat to 0.1 uV from about 2.5 ns before that crossing, but p1e
# starts to fall about 0.5 ns before it at 3.0 V, and its feedthrough of a
# few hundred microvolts then enters a sample read 0.5 ns ahead by the linear
# interpolation between the last flat timepoint and the first one of the
# edge: 4 to 12 uV, changing with where the solver put its points (the
# disturbance of the ss_cold response record at 16.65 us).
SAMPLE_LEAD = 1.5e-9
SUPPLY_TOLERANCE = 0.02    # clock high level against the corner's VDD
# The response is fitted with the filter's own structure: its two pole pairs,
# started from the design, the pole near z = 0.014 folded into the numerator,
# one slow real mode and a constant for the settling of bias and common mode.
# The check fit adds a numerator tap and a ramp, and the spread printed is how
# far the two land apart.
FIT_TAPS = 6
FIT_DRIFT = 0
CHECK_TAPS = 7
CHECK_DRIFT = 1
RESPONSE_TONES = [100e3, 125e3, 150e3, 175e3, 200e3, 225e3, 250e3, 275e3, 300e3, 350e3, 400e3]


def env_float(name, default):
    value = os.environ.get(name)
    return float(value) if value not in (None, "") else default


def phase_edges(time, clock, level, start, count):
    """Falling crossings of the phase signal after start."""
    above = clock > level
    idx = np.where(above[:-1] & ~above[1:])[0]
    edges = time[idx] + (clock[idx] - level) * (time[idx + 1] - time[idx]) / (clock[idx] - clock[idx + 1])
    edges = edges[edges > start]
    if len(edges) < count:
        raise ms.MeasurementError(f"only {len(edges)} phase edges after {start * 1e6:.1f} us, need {count}")
    edges = edges[:count]
    spacing = np.diff(edges)
    if np.max(np.abs(spacing - PERIOD)) > 0.2e-9:
        raise ms.MeasurementError("phase edges are not on the 4 MHz grid")
    return edges


def clock_high(clock):
    """High level of a phase signal: the median of the samples above its mid-swing."""
    clock = np.asarray(clock, dtype=float)
    middle = (clock.max() + clock.min()) / 2
    high = clock[clock > middle]
    if len(high) == 0 or clock.max() - clock.min() < 0.1:
        raise ms.MeasurementError("the phase signal does not switch")
    return float(np.median(high))


def check_supply(time, clock, vdd, start):
    """Fail when the clock in the record does not run at the corner's supply."""
    level = clock_high(clock[time >= start])
    if abs(level - vdd) > SUPPLY_TOLERANCE * vdd:
        raise ms.MeasurementError(f"p1e is high at {level:.3f} V, the corner's supply is {vdd:.3f} V")
    return level


def sampled(path, columns, vdd, start, count):
    time, data = ms.read_columns(path, columns)
    check_supply(time, data[2], vdd, start)
    edges = phase_edges(time, data[2], vdd / 2, start, count)
    instants = edges - SAMPLE_LEAD
    return time, data, instants


def cpu_seconds(folder):
    log = Path(folder) / "run.log"
    if not log.exists():
        return None
    found = re.findall(r"Total (?:analysis|elapsed) time \(seconds\) = ([0-9.eE+-]+)", log.read_text())
    return float(found[-1]) if found else None


def design_pole_pairs():
    """Band-edge poles of the designed filter, upper half plane."""
    poles = dsg.poles(dsg.design().integrators)
    return [p for p in poles if abs(p) > 0.5 and p.imag > 0]


def fit_residual(vin, vout, b, a, slow, drift):
    """Samples of a structured fit's residual, in volts.

    The forced part B/A u is taken off the output, and the rest is fitted with
    the free modes of A, the slow mode and the drift polynomial as the fit
    does, so what is left is the fit's own residual.
    """
    u = np.asarray(vin, dtype=float)
    y = np.asarray(vout, dtype=float)
    count = len(y)
    forced = ms.recursive_filter(b, a, u)[len(u) - count:]
    n = np.arange(count)
    roots = np.roots(a)
    pairs = [root for root in roots if root.imag > 0]
    if 2 * len(pairs) != len(roots):
        raise ms.MeasurementError("the fitted denominator has real poles where pole pairs were fitted")
    columns = []
    for pole in pairs:
        mode = pole ** n
        columns += [mode.real, mode.imag]
    if slow is not None:
        columns.append(slow ** n)
    columns += [(n / count) ** k for k in range(drift + 1)]
    free = np.column_stack(columns)
    left = y - forced
    solution, *_ = np.linalg.lstsq(free, left, rcond=None)
    residual = left - free @ solution
    if not np.all(np.isfinite(residual)):
        raise ms.MeasurementError("the fit residual is not finite")
    return residual


def response_estimate(vin, vout, guess, taps, drift):
    b, a, fit_error, slow = ms.structured_fit(vin, vout, guess, taps=taps, drift=drift)
    f0, low, high = ms.band_centre(b, a, RATE)
    gains = ms.evaluate(b, a, [100e3, 200e3, 400e3], RATE)
    db = {f: 20 * math.log10(abs(g)) for f, g in zip([100e3, 200e3, 400e3], gains)}
    residual = fit_residual(vin, vout, b, a, slow, drift)

    # The rebuilt residual must be the fit's own, whose rms the fit returns.
    rms = math.sqrt(np.mean(residual ** 2)) / max(np.abs(vout).max(), 1e-12)
    if not math.isclose(rms, fit_error, rel_tol=0.01, abs_tol=1e-12):
        raise ms.MeasurementError(f"the rebuilt fit residual ({rms:.3g}) is not the fit's ({fit_error:.3g})")
    return {"f0": f0, "low": low, "high": high, "db": db, "error": fit_error, "residual": residual}


def response(folder, vdd, vddd):
    # input from one period ahead of the record for every numerator tap
    history = max(FIT_TAPS, CHECK_TAPS)
    time, data, instants = sampled(Path(folder) / "response.txt", 5, vdd, RESPONSE_START - history * PERIOD,
                                   RESPONSE_SAMPLES + history)
    vin = ms.sample(time, data[0], instants)
    vout = ms.sample(time, data[1], instants[history:])
    instants = instants[history:]
    guess = design_pole_pairs()
    main = response_estimate(vin, vout, guess, FIT_TAPS, FIT_DRIFT)
    check = response_estimate(vin, vout, guess, CHECK_TAPS, CHECK_DRIFT)
    f0, low, high, db = main["f0"], main["low"], main["high"], main["db"]
    window = (time >= instants[0]) & (time <= instants[-1])
    idd = -np.trapezoid(data[3][window], time[window]) / (time[window][-1] - time[window][0])
    iddd = -np.trapezoid(data[4][window], time[window]) / (time[window][-1] - time[window][0])
    figures = {
        "f0_khz": f0 / 1e3,
        "bw_khz": (high - low) / 1e3,
        "passband_db": db[200e3],
        "att100_db": db[200e3] - db[100e3],
        "att400_db": db[200e3] - db[400e3],
        "power_mw": (vdd * idd + vddd * iddd) * 1e3,
        "fit_residual_pct": 100 * main["error"],
        "fit_residual_peak_uv": 1e6 * float(np.max(np.abs(main["residual"]))),
        "fit_f0_spread_pct": 100 * abs(check["f0"] / f0 - 1),
        "fit_gain_spread_db": abs(check["db"][200e3] - db[200e3]),
    }
    return figures


def thd(folder, vdd, vddd):
    time, data, instants = sampled(Path(folder) / "thd.txt", 3, vdd, THD_START - 10 * PERIOD, THD_SAMPLES + 10)
    vout = ms.sample(time, data[1], instants)
    a = ms.tone_denominator(vout, [200e3 * h for h in range(1, THD_FIT_HARMONICS + 1)], RATE)
    amplitude = abs(ms.steady_tones(vout, [200e3], RATE, a, THD_SAMPLES)[0])
    window = vout[-THD_SAMPLES:]
    return {"thd_db": ms.thd_steady(vout, 200e3, RATE, a, THD_SAMPLES), "out_vpp": 2 * amplitude,
            "window_vpp": float(np.max(window) - np.min(window))}


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the filter benches")
    parser.add_argument("bench", choices=["response", "thd"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    vdd = env_float("SIGNOFF_VDD", 3.3)
    vddd = env_float("SIGNOFF_VDDD", 1.2)
    try:
        figures = {"response": response, "thd": thd}[args.bench](args.dir, vdd, vddd)
    except ms.MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    cpu = cpu_seconds(args.dir)
    if cpu is None:
        print("error: no CPU time in the run log", file=sys.stderr)
        return 1
    figures["cpu_s"] = cpu
    spice.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
