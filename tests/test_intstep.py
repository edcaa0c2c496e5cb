# ============================================================================
# test_intstep.py: step bench arithmetic on waveforms of known answer
# ============================================================================
import math

import numpy as np
import pytest

from parlad import intstep
from parlad import measure as ms

VDD = 3.3
LEVEL = VDD / 2
EDGE = 3.52e-6
FAST = 250e-9
SLOW = 1e-6
GRID = 0.05e-9

SLOPE = 20e6            # V/s while slewing
SLEW = 10e-9
TAU = 10e-9
STEP = SLOPE * (SLEW + TAU)
OPEN = 5e-9             # early phase falls after the clock edge
CLOSE = 12e-9           # early phase rises after the clock edge
LATCH = 1e-9            # step after the rise of p1e


# ---------------------------------------------------------------- synthetic records
def phases(time, period):
    """p1e and p2e of one 4 MHz period ahead of the edge and one of the given period after it."""
    p1e, p2e = [], []
    for rise, length in ((EDGE - FAST, FAST), (EDGE, period)):
        p1e.append((rise + CLOSE, rise + length / 2 + OPEN))
        p2e.append((rise + length / 2 + CLOSE, rise + length + OPEN))

    def square(intervals):
        points, levels = [time[0]], [0.0]
        for on, off in intervals:
            points += [on, on + 0.2e-9, off, off + 0.2e-9]
            levels += [0.0, VDD, VDD, 0.0]
        return np.interp(time, points + [time[-1]], levels + [0.0])

    return square(p1e), square(p2e)


def settle(time, start, baseline=0.0, sign=1.0, glitch=0.0):
    """Slewing at SLOPE for SLEW from start, then exponential with TAU. A glitch
    is a fast jump against the step that the slewing then has to make up."""
    t = time - start
    drop = 0.3e-9 if glitch else 0.0
    length = SLEW + glitch / SLOPE
    ramp = SLOPE * np.clip(t - drop, 0, length) - glitch * np.clip(t / 0.3e-9, 0, 1)
    late = t - drop - length
    tail = np.where(late > 0, SLOPE * TAU * (1 - np.exp(-late / TAU)), 0.0)
    return baseline + sign * (ramp + tail)


def record(period, phase, baseline=0.0, sign=1.0, glitch=0.0):
    time = np.arange(EDGE - FAST - 20e-9, EDGE + period + 40e-9, GRID)
    p1e, p2e = phases(time, period)
    start = EDGE + CLOSE + LATCH + (0.0 if phase == "p1" else period / 2)
    return time, settle(time, start, baseline, sign, glitch), p1e, p2e


def expected_error(period, phase):
    end = EDGE + (period / 2 if phase == "p1" else period) + OPEN - intstep.SAMPLE_LEAD
    start = EDGE + CLOSE + LATCH + (0.0 if phase == "p1" else period / 2)
    return SLOPE * TAU * math.exp(-(end - start - SLEW) / TAU) / STEP


def expected_slew():
    return SLEW + TAU * math.log(1 / intstep.SLEW_FRACTION)


# ---------------------------------------------------------------- residual error and slewing
@pytest.mark.parametrize("phase", ["p1", "p2"])
def test_settling_known_answer(phase):
    slew, error, step = intstep.settling(record(FAST, phase), record(SLOW, phase), LEVEL, EDGE, phase)
    assert step == pytest.approx(STEP, rel=1e-3)
    assert error == pytest.approx(expected_error(FAST, phase), rel=0.02)
    assert slew == pytest.approx(expected_slew(), abs=0.5e-9)


def test_settling_negative_step_on_offset():
    fast = record(FAST, "p1", baseline=0.3, sign=-1.0)
    slow = record(SLOW, "p1", baseline=0.3, sign=-1.0)
    slew, error, step = intstep.settling(fast, slow, LEVEL, EDGE, "p1")
    assert step == pytest.approx(-STEP, rel=1e-3)
    assert error == pytest.approx(expected_error(FAST, "p1"), rel=0.02)
    assert slew == pytest.approx(expected_slew(), abs=0.5e-9)


def test_error_grows_with_less_settling_time():
    # two time constants less: the error grows by e^2
    fast = record(FAST, "p1")
    time, vod, p1e, p2e = fast
    shifted = (time, settle(time, EDGE + CLOSE + LATCH + 2 * TAU), p1e, p2e)
    _, base, _ = intstep.settling(fast, record(SLOW, "p1"), LEVEL, EDGE, "p1")
    _, worse, _ = intstep.settling(shifted, record(SLOW, "p1"), LEVEL, EDGE, "p1")
    assert worse / base == pytest.approx(math.exp(2), rel=0.02)


def test_slewing_peak_is_the_slope():
    time, vod, _, _ = record(FAST, "p1")
    _, peak = intstep.slewing(time, vod, EDGE, EDGE + 120e-9, 1.0)
    assert peak == pytest.approx(SLOPE, rel=0.01)
    _, steeper = intstep.slewing(time, 2 * vod, EDGE, EDGE + 120e-9, 1.0)
    assert steeper == pytest.approx(2 * SLOPE, rel=0.01)


def test_slewing_counts_recovery_from_feedthrough():
    glitch = 0.1
    slew, _, step = intstep.settling(record(FAST, "p1", glitch=glitch), record(SLOW, "p1", glitch=glitch),
                                     LEVEL, EDGE, "p1")
    assert step == pytest.approx(STEP, rel=1e-3)
    assert slew == pytest.approx(expected_slew() + glitch / SLOPE, abs=0.5e-9)


def test_slewing_rejects_an_output_that_does_not_move():
    time = np.arange(0, 100e-9, GRID)
    with pytest.raises(ms.MeasurementError):
        intstep.slewing(time, np.zeros_like(time), 0, 100e-9, 1.0)


def test_settling_rejects_a_record_without_the_transfer():
    time, vod, p1e, p2e = record(FAST, "p1")
    cut = time < EDGE + 100e-9
    with pytest.raises(ms.MeasurementError):
        intstep.settling((time[cut], vod[cut], p1e[cut], p2e[cut]), record(SLOW, "p1"), LEVEL, EDGE, "p1")


# ---------------------------------------------------------------- waveform files
def write_wave(path, time, *vectors):
    rows = [" ".join(f"{t:.15e} {v:.15e}" for v in values) for t, *values in zip(time, *vectors)]
    path.write_text("\n".join(rows) + "\n")


def test_read_wave_round_trip(tmp_path):
    time, vod, p1e, p2e = record(FAST, "p1")
    write_wave(tmp_path / "wave.txt", time, vod, p1e, p2e)
    back = intstep.read_wave(tmp_path / "wave.txt")
    assert np.allclose(back[1], vod) and np.allclose(back[3], p2e)


def test_read_wave_missing_file(tmp_path):
    with pytest.raises(ms.MeasurementError):
        intstep.read_wave(tmp_path / "wave.txt")


def test_read_wave_garbled_file(tmp_path):
    time, vod, p1e, p2e = record(FAST, "p1")
    write_wave(tmp_path / "wave.txt", time, vod, p1e, p2e)
    lines = (tmp_path / "wave.txt").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    (tmp_path / "wave.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ms.MeasurementError):
        intstep.read_wave(tmp_path / "wave.txt")


def test_read_wave_too_few_columns(tmp_path):
    time, vod, p1e, _ = record(FAST, "p1")
    write_wave(tmp_path / "wave.txt", time, vod, p1e)
    with pytest.raises(ms.MeasurementError):
        intstep.read_wave(tmp_path / "wave.txt")


# ---------------------------------------------------------------- clock
def test_clock_slows_at_the_step_edge():
    text = intstep.clock_points(intstep.SLOW_RATE, intstep.edge_time() + 2.1e-6)
    values = text.split()
    rises = [float(t[:-1]) * 1e-9 for t, level in zip(values[0::2], values[1::2])
             if level == "{vdd}"][0::2]
    spacing = np.diff(rises)
    assert rises[intstep.STEP_EDGE] == pytest.approx(intstep.edge_time() + intstep.CLOCK_EDGE)
    assert np.allclose(spacing[:intstep.STEP_EDGE], 1 / intstep.FAST_RATE)
    assert np.allclose(spacing[intstep.STEP_EDGE:], 1 / intstep.SLOW_RATE)
