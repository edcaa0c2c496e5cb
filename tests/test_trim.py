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


def moved_filter():
    """Centre 1% low and pole radii moved, as a corner or mismatch sample would."""
    integrators = copy.deepcopy(dsg.design().integrators)
    for integ in integrators:
        integ.feedback *= 1.01
        for branch in integ.branches:
            if branch.kind == "damping":
                branch.value *= 0.8
    return integrators


def write_tone(folder, integrators, scale=1.0, vdd=3.3):
    stop = trim.START + (trim.WINDOW + trim.LEAD + 2) / RATE
    n = int(stop * RATE) + 2
    instants = 119e-9 + np.arange(n) / RATE
    u = trim.TONE_AMPLITUDE * 2 * np.sin(2 * math.pi * 200e3 * instants)
    y = scale * dsg.simulate(integrators, u)[:, dsg.NODES.index("vo")]
    time = np.arange(0, stop - 1e-9, STEP) + 0.3e-9
    index = np.clip(np.floor((time - 110e-9) * RATE).astype(int), 0, n - 1)
    phase = np.mod(time, 1 / RATE)
    clock = np.where((phase > 5e-9) & (phase < 120e-9), vdd, 0.0)
    columns = [time, u[index], time, y[index], time, clock]
    np.savetxt(Path(folder) / "tone.txt", np.column_stack(columns))


def test_tone_gain_of_moved_filter(tmp_path):
    integrators = moved_filter()
    exact = 20 * math.log10(abs(dsg.tone_gain(integrators, 200e3)))
    write_tone(tmp_path, integrators)
    assert trim.tone_gain_db(tmp_path, 3.3) == pytest.approx(exact, abs=0.01)


@pytest.mark.parametrize("scale,shift", [(2.0, 6.0206), (0.5, -6.0206), (-1.0, 0.0)])
def test_tone_gain_scales(tmp_path, scale, shift):
    integrators = moved_filter()
    exact = 20 * math.log10(abs(dsg.tone_gain(integrators, 200e3)))
    write_tone(tmp_path, integrators, scale=scale)
    assert trim.tone_gain_db(tmp_path, 3.3) == pytest.approx(exact + shift, abs=0.01)


def test_tone_gain_sign_moves_the_code(tmp_path):
    # A gain above 0 dB must lower the code and one below must raise it.
    integrators = moved_filter()
    write_tone(tmp_path, integrators, scale=0.5)
    low = trim.tone_gain_db(tmp_path, 3.3)
    write_tone(tmp_path, integrators, scale=1.0)
    high = trim.tone_gain_db(tmp_path, 3.3)
    assert low < -3.0 < 1.0 < high
    assert ms.pick_code(high) < trim.NOMINAL_CODE < ms.pick_code(low)


def test_tone_gain_at_wrong_supply_fails(tmp_path):
    write_tone(tmp_path, moved_filter(), vdd=3.3)
    with pytest.raises(ms.MeasurementError):
        trim.tone_gain_db(tmp_path, 3.0)


@pytest.mark.parametrize("name", ["empty_wave.txt", "garbled_wave.txt", "short_row_wave.txt", None])
def test_tone_gain_bad_file_fails(tmp_path, name):
    if name:
        shutil.copy(Path(__file__).parent / "cases" / name, tmp_path / "tone.txt")
    with pytest.raises(ms.MeasurementError):
        trim.tone_gain_db(tmp_path, 3.3)
