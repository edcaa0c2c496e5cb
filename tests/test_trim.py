# ============================================================================
# test_trim.py: trim point and tone gain of the trim bench
# ============================================================================
import pytest

from parlad import measure as ms
from parlad import trim


def test_trim_point_is_recognised():
    assert trim.at_trim_point(".lib x mos_tt\n.temp 27\n", 3.3, 1.2)


@pytest.mark.parametrize("header,vdd,vddd", [
    (".temp -40\n", 3.3, 1.2),      # cold corner
    (".temp 27\n", 3.0, 1.2),       # low supply
    (".temp 27\n", 3.3, 1.08),      # low code supply
])
def test_other_corners_are_not_the_trim_point(header, vdd, vddd):
    assert not trim.at_trim_point(header, vdd, vddd)


def test_header_without_temperature_fails():
    with pytest.raises(ms.MeasurementError):
        trim.at_trim_point(".lib x mos_tt\n", 3.3, 1.2)


# ---------------------------------------------------------------- gain from a tone record
import copy
import math
import shutil
from pathlib import Path

import numpy as np

from parlad import design as dsg
from parlad import post

RATE = 4e6
STEP = 2.5e-9


def trimmed_filter(code=16, feedback=1.0):
    """Input branches scaled as by a trim code; feedback other than 1 moves every pole."""
    integrators = copy.deepcopy(dsg.design().integrators)
    scale = (dsg.TRIM_C0 + code) / (dsg.TRIM_C0 + dsg.TRIM_NOMINAL)
    for integ in integrators:
        integ.feedback *= feedback
        for branch in integ.branches:
            if branch.source == "in":
                branch.value *= scale
    return integrators


def write_tone(folder, integrators, scale=1.0, vdd=3.3, extra=None):
    n = int(trim.STOP * RATE) + 2
    instants = 119e-9 + np.arange(n) / RATE
    u = trim.TONE_AMPLITUDE * 2 * np.sin(2 * math.pi * 200e3 * instants)
    y = scale * dsg.simulate(integrators, u)[:, dsg.NODES.index("vo")]
    if extra is not None:
        y = y + extra(np.arange(n))
    time = np.arange(0, trim.STOP - 1e-9, STEP) + 0.3e-9
    index = np.clip(np.floor((time - 110e-9) * RATE).astype(int), 0, n - 1)
    phase = np.mod(time, 1 / RATE)
    clock = np.where((phase > 5e-9) & (phase < 120e-9), vdd, 0.0)
    columns = [time, u[index], time, y[index], time, clock]
    np.savetxt(Path(folder) / "tone.txt", np.column_stack(columns))


def exact_db(integrators):
    return 20 * math.log10(abs(dsg.tone_gain(integrators, 200e3)))


@pytest.mark.parametrize("code", [0, 8, 15, 16, 31])
def test_tone_gain_of_trimmed_filter(tmp_path, code):
    # A code moves the gain and leaves the poles where they were designed.
    integrators = trimmed_filter(code)
    write_tone(tmp_path, integrators)
    assert trim.tone_gain_db(tmp_path, 3.3) == pytest.approx(exact_db(integrators), abs=0.01)


def test_tone_gain_with_moved_poles(tmp_path):
    # The reading takes the designed poles, so pairs 0.3 to 0.5 kHz off the
    # design cost a few hundredths of a dB.
    integrators = trimmed_filter(feedback=1.002)
    write_tone(tmp_path, integrators)
    assert trim.tone_gain_db(tmp_path, 3.3) == pytest.approx(exact_db(integrators), abs=0.03)


def moved_filter():
    """Centre 1% low and pole radii moved, as a corner or mismatch sample could."""
    integrators = trimmed_filter(code=dsg.TRIM_NOMINAL, feedback=1.01)
    for integ in integrators:
        for branch in integ.branches:
            if branch.kind == "damping":
                branch.value *= 0.8
    return integrators


@pytest.mark.xfail(strict=True, reason="listed miss: the reading takes the designed poles, so a centre "
                                       "1% low with moved radii reads about 0.2 dB off (trim-regression.md)")
def test_tone_gain_of_moved_filter(tmp_path):
    integrators = moved_filter()
    write_tone(tmp_path, integrators)
    assert trim.tone_gain_db(tmp_path, 3.3) == pytest.approx(exact_db(integrators), abs=0.01)


@pytest.mark.parametrize("radius,amplitude", [(0.99, 5e-3), (0.95, 5e-3), (0.86, 2e-2)])
def test_tone_gain_with_slow_extra_mode(tmp_path, radius, amplitude):
    # A mode outside the design (offset settling, common mode leaking into
    # the difference) is taken up by the drift terms.
    integrators = trimmed_filter()
    write_tone(tmp_path, integrators, extra=lambda n: amplitude * radius ** n)
    assert trim.tone_gain_db(tmp_path, 3.3) == pytest.approx(exact_db(integrators), abs=0.02)


def test_tone_gain_of_transistor_record(tmp_path):
    # The first 14 us of a 30 us run of the trim deck at tt_sample_3 and code
    # 15, kept only around the sampling instants. Free poles fitted over the
    # whole 30 us read +0.240 dB there.
    shutil.copy(Path(__file__).parent / "cases" / "trim_tt_sample_3_tone.txt", tmp_path / "tone.txt")
    assert trim.tone_gain_db(tmp_path, 3.3) == pytest.approx(0.240, abs=0.02)


@pytest.mark.parametrize("scale,shift", [(2.0, 6.0206), (0.5, -6.0206), (-1.0, 0.0)])
def test_tone_gain_scales(tmp_path, scale, shift):
    integrators = trimmed_filter()
    write_tone(tmp_path, integrators, scale=scale)
    assert trim.tone_gain_db(tmp_path, 3.3) == pytest.approx(exact_db(integrators) + shift, abs=0.01)


def test_tone_gain_sign_moves_the_code(tmp_path):
    # A gain above 0 dB must lower the code and one below must raise it.
    integrators = trimmed_filter()
    write_tone(tmp_path, integrators, scale=0.5)
    low = trim.tone_gain_db(tmp_path, 3.3)
    write_tone(tmp_path, integrators, scale=1.5)
    high = trim.tone_gain_db(tmp_path, 3.3)
    assert low < -3.0 < 1.0 < high
    assert ms.pick_code(high) < trim.NOMINAL_CODE < ms.pick_code(low)


def test_tone_gain_at_wrong_supply_fails(tmp_path):
    write_tone(tmp_path, trimmed_filter(), vdd=3.3)
    with pytest.raises(ms.MeasurementError):
        trim.tone_gain_db(tmp_path, 3.0)


@pytest.mark.parametrize("name", ["empty_wave.txt", "garbled_wave.txt", "short_row_wave.txt", None])
def test_tone_gain_bad_file_fails(tmp_path, name):
    if name:
        shutil.copy(Path(__file__).parent / "cases" / name, tmp_path / "tone.txt")
    with pytest.raises(ms.MeasurementError):
        trim.tone_gain_db(tmp_path, 3.3)
