# ============================================================================
# test_measure.py: measurement code on signals of known answer
# ============================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from parlad import design as dsg
from parlad import measure as ms

CASES = Path(__file__).parent / "cases"
RATE = 4e6


def sine(amplitude, f, phase=0.0, n=160, rate=RATE):
    return amplitude * np.cos(2 * math.pi * f * np.arange(n) / rate + phase)


# ---------------------------------------------------------------- tone
def test_tone_amplitude_and_phase():
    a = ms.tone(sine(0.3, 200e3, 0.7), 200e3, RATE)
    assert abs(abs(a) - 0.3) < 1e-9
    assert abs(np.angle(a) - 0.7) < 1e-9


def test_tone_catches_half_amplitude():
    a = ms.tone(sine(0.15, 200e3), 200e3, RATE)
    assert abs(abs(a) - 0.3) > 0.1


def test_tone_gain_sign():
    x = sine(0.1, 200e3)
    g = ms.tone_gains(x, -2 * x, [200e3], RATE)[0]
    assert abs(g - (-2.0)) < 1e-9


def test_tone_rejects_incoherent_frequency():
    with pytest.raises(ms.MeasurementError):
        ms.tone(sine(0.1, 201e3), 201e3, RATE)


def test_tone_gains_rejects_missing_input():
    with pytest.raises(ms.MeasurementError):
        ms.tone_gains(np.zeros(160), sine(0.1, 200e3), [200e3], RATE)


# ---------------------------------------------------------------- THD
def test_thd_known_harmonics():
    x = sine(1.0, 200e3) + sine(10 ** (-50 / 20), 400e3, 0.3) + sine(10 ** (-55 / 20), 600e3, 1.1)
    expected = 10 * math.log10(1e-5 + 10 ** -5.5)
    assert abs(ms.thd(x, 200e3, RATE) - expected) < 0.05


def test_thd_catches_doubled_harmonic():
    base = sine(1.0, 200e3) + sine(1e-3, 400e3)
    doubled = sine(1.0, 200e3) + sine(2e-3, 400e3)
    assert ms.thd(doubled, 200e3, RATE) - ms.thd(base, 200e3, RATE) == pytest.approx(6.02, abs=0.05)


def test_thd_ignores_offset():
    x = sine(1.0, 200e3) + sine(1e-3, 600e3) + 0.5
    assert ms.thd(x, 200e3, RATE) == pytest.approx(-60.0, abs=0.05)


# ---------------------------------------------------------------- response fit
def ideal_tones(freqs, shift=1.0):
    d = dsg.design()
    shifted = [f / shift for f in freqs]
    return dsg.responses(d.integrators, shifted)[:, dsg.NODES.index("vo")]


TONES = [100e3, 125e3, 150e3, 175e3, 200e3, 225e3, 250e3, 275e3, 300e3, 350e3, 400e3]


def test_fit_recovers_centre():
    d = dsg.design()
    b, a = ms.fit_response(TONES, ideal_tones(TONES), RATE)
    f0, low, high = ms.band_centre(b, a, RATE)
    assert f0 == pytest.approx(d.rounded["f0_hz"], rel=1e-4)
    assert high - low == pytest.approx(d.rounded["bandwidth_hz"], rel=1e-3)


def test_fit_sees_two_percent_shift():
    b, a = ms.fit_response(TONES, ideal_tones(TONES, shift=1.02), RATE)
    f0, _, _ = ms.band_centre(b, a, RATE)
    d = dsg.design()
    assert f0 / d.rounded["f0_hz"] == pytest.approx(1.02, rel=2e-3)


def test_fit_is_blind_to_gain_but_not_to_sign_of_slope():
    gains = ideal_tones(TONES)
    b1, a1 = ms.fit_response(TONES, 2 * gains, RATE)
    b2, a2 = ms.fit_response(TONES, gains, RATE)
    assert ms.band_centre(b1, a1, RATE)[0] == pytest.approx(ms.band_centre(b2, a2, RATE)[0], rel=1e-6)
    peak = np.abs(ms.evaluate(b1, a1, [200e3], RATE))[0]
    assert peak == pytest.approx(2 * abs(gains[4]), rel=1e-3)


# ---------------------------------------------------------------- trim
def test_pick_code_direction():
    assert ms.pick_code(0.0) == 15
    assert ms.pick_code(+1.0) < 15
    assert ms.pick_code(-1.0) > 15


def test_pick_code_known_values():
    # -20 log10(47/53) = 1.044 dB high needs code 9
    assert ms.pick_code(20 * math.log10(53 / 47)) == 9
    assert ms.pick_code(-20 * math.log10(60 / 53)) == 22


def test_pick_code_catches_doubled_c0():
    assert ms.pick_code(1.0, c0=76) != ms.pick_code(1.0)


def test_pick_code_clamps():
    assert ms.pick_code(10.0) == 0
    assert ms.pick_code(-10.0) == 31


def test_pick_code_rejects_nan():
    with pytest.raises(ms.MeasurementError):
        ms.pick_code(float("nan"))


# ---------------------------------------------------------------- noise and worst cases
def test_noise_total():
    assert ms.noise_total({"ktc": 3e-6, "ota": 4e-6}) == pytest.approx(5e-6)


@pytest.mark.parametrize("bad", [float("nan"), -1e-6, None])
def test_noise_total_rejects_bad_part(bad):
    with pytest.raises(ms.MeasurementError):
        ms.noise_total({"ktc": 3e-6, "ota": bad})


def test_dynamic_range():
    assert ms.dynamic_range_db(0.8, 100e-6) == pytest.approx(75.05, abs=0.01)
    assert ms.dynamic_range_db(0.8, 200e-6) == pytest.approx(69.03, abs=0.01)


@pytest.mark.parametrize("values", [{"a": 55.0, "b": 72.0}, {"a": 72.0, "b": 55.0}])
def test_worst_either_order(values):
    name, value = ms.worst(values)
    assert value == 55.0 and values[name] == 55.0
    name, value = ms.worst(values, lowest=False)
    assert value == 72.0


def test_worst_rejects_missing():
    with pytest.raises(ms.MeasurementError):
        ms.worst({"a": 60.0, "b": None})


# ---------------------------------------------------------------- waveform files
def test_read_columns_roundtrip(tmp_path):
    t = np.arange(20) * 1e-8
    path = tmp_path / "wave.txt"
    np.savetxt(path, np.column_stack([t, np.sin(t * 1e7), t, np.cos(t * 1e7)]))
    time, (a, b) = ms.read_columns(path, 2)
    assert np.allclose(a, np.sin(t * 1e7)) and np.allclose(b, np.cos(t * 1e7))


@pytest.mark.parametrize("name", ["missing_wave.txt", "garbled_wave.txt", "short_row_wave.txt", "empty_wave.txt"])
def test_read_columns_fails_on_bad_file(name):
    with pytest.raises(ms.MeasurementError):
        ms.read_columns(CASES / name, 2)


def test_sample_outside_record_fails():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(ms.MeasurementError):
        ms.sample(t, t, [2e-6])


# ---------------------------------------------------------------- identification from a short record
def multitone(n, rate=RATE):
    t = np.arange(n) / rate
    return sum(0.02 * np.sin(2 * math.pi * f * t + 0.37 * k * k) for k, f in enumerate(TONES))


def test_arx_identifies_design_from_transient():
    d = dsg.design()
    u = multitone(120)
    y = dsg.simulate(d.integrators, u, state=[0.1, -0.2, 0.05, 0.3, -0.1])[:, dsg.NODES.index("vo")] + 0.01
    b, a, residual = ms.arx_fit(u, y, order=5)
    assert residual < 1e-9
    f0, low, high = ms.band_centre(b, a, RATE)
    assert f0 == pytest.approx(d.rounded["f0_hz"], rel=1e-5)
    gain = abs(ms.evaluate(b, a, [200e3], RATE)[0])
    assert 20 * math.log10(gain) == pytest.approx(dsg.figures(d.integrators)["gain_db"], abs=1e-3)


def test_arx_sees_doubled_gain():
    d = dsg.design()
    u = multitone(120)
    y = dsg.simulate(d.integrators, u)[:, dsg.NODES.index("vo")]
    b1, a1, _ = ms.arx_fit(u, y)
    b2, a2, _ = ms.arx_fit(u, 2 * y)
    g1 = abs(ms.evaluate(b1, a1, [200e3], RATE)[0])
    g2 = abs(ms.evaluate(b2, a2, [200e3], RATE)[0])
    assert g2 / g1 == pytest.approx(2.0, rel=1e-6)


def test_arx_rejects_short_record():
    with pytest.raises(ms.MeasurementError):
        ms.arx_fit(np.ones(20), np.ones(20))


def test_plain_thd_is_blind_after_a_short_start():
    # the free response of the filter still lies near -74 dB after 20 us, so
    # short records go through thd_steady
    d = dsg.design()
    n = 160
    t = np.arange(n) / RATE
    y = dsg.simulate(d.integrators, 0.8 * np.sin(2 * math.pi * 200e3 * t))[:, dsg.NODES.index("vo")]
    assert ms.thd(y[80:160], 200e3, RATE) > -80


def design_denominator():
    d = dsg.design()
    return np.real(np.poly(dsg.poles(d.integrators)))


def test_thd_steady_with_perturbed_filter():
    import copy
    d = dsg.design()
    perturbed = copy.deepcopy(d.integrators)
    perturbed[3].feedback *= 1.01
    perturbed[1].feedback *= 0.995
    n = 128
    t = np.arange(n) / RATE
    u = 0.8 * np.sin(2 * math.pi * 200e3 * t)
    y = dsg.simulate(perturbed, u)[:, dsg.NODES.index("vo")]
    a = design_denominator()
    assert ms.thd_steady(y, 200e3, RATE, a, 80) < -90
    distorted = y + 0.8e-3 * np.sin(2 * math.pi * 400e3 * t) + 0.2e-3 * np.sin(2 * math.pi * 600e3 * t + 1)
    expected = 10 * math.log10((0.8e-3 ** 2 + 0.2e-3 ** 2) / abs(ms.steady_tones(y, [200e3], RATE, a, 80)[0]) ** 2)
    assert ms.thd_steady(distorted, 200e3, RATE, a, 80) == pytest.approx(expected, abs=0.2)
    doubled = y + 1.6e-3 * np.sin(2 * math.pi * 400e3 * t) + 0.4e-3 * np.sin(2 * math.pi * 600e3 * t + 1)
    assert ms.thd_steady(doubled, 200e3, RATE, a, 80) == pytest.approx(expected + 6.02, abs=0.2)


def test_steady_tone_gain_and_sign():
    d = dsg.design()
    n = 64
    t = np.arange(n) / RATE
    u = 0.1 * np.sin(2 * math.pi * 200e3 * t)
    y = dsg.simulate(d.integrators, u)[:, dsg.NODES.index("vo")]
    a = design_denominator()
    gain = ms.steady_tones(y, [200e3], RATE, a, 20)[0] / ms.tone(u[-20:], 200e3, RATE)
    exact = dsg.tone_gain(d.integrators, 200e3)
    assert abs(gain - exact) < 1e-3
    inverted = ms.steady_tones(-y, [200e3], RATE, a, 20)[0] / ms.tone(u[-20:], 200e3, RATE)
    assert abs(inverted + exact) < 1e-3
