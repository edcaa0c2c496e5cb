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


def test_tone_sign():
    x = sine(0.1, 200e3)
    assert abs(ms.tone(-2 * x, 200e3, RATE) / ms.tone(x, 200e3, RATE) - (-2.0)) < 1e-9


def test_tone_rejects_incoherent_frequency():
    with pytest.raises(ms.MeasurementError):
        ms.tone(sine(0.1, 201e3), 201e3, RATE)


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
    assert value == 72.0 and values[name] == 72.0


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 0, 2), (2, 0, 1)])
def test_worst_margin_and_slewing_in_any_order(order):
    # least phase margin, largest slewing time, largest settling error
    margins = [("int1_p1", 61.5), ("int3_p2", 58.0), ("int5_p1", 72.25)]
    slewing = [("int1", 12.5), ("int2", 31.0), ("int5", 24.0)]
    errors = [("int1", 40.0), ("int4", -3.0), ("int5", 1800.0)]
    assert ms.worst(dict(margins[k] for k in order)) == ("int3_p2", 58.0)
    assert ms.worst(dict(slewing[k] for k in order), lowest=False) == ("int2", 31.0)
    assert ms.worst(dict(errors[k] for k in order), lowest=False) == ("int5", 1800.0)
    assert ms.worst(dict(errors[k] for k in order)) == ("int4", -3.0)


def test_worst_keeps_sign():
    assert ms.worst({"a": -2.0, "b": 1.0}) == ("a", -2.0)
    assert ms.worst({"a": -2.0, "b": 1.0}, lowest=False) == ("b", 1.0)


@pytest.mark.parametrize("values", [{}, {"a": float("nan"), "b": 1.0}])
def test_worst_rejects_empty_or_nan(values):
    with pytest.raises(ms.MeasurementError):
        ms.worst(values)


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


# ---------------------------------------------------------------- steady tones from a short record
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


# ---------------------------------------------------------------- response fit
HISTORY = 8
TONES = [100e3, 125e3, 150e3, 175e3, 200e3, 225e3, 250e3, 275e3, 300e3, 350e3, 400e3]
# tone phases of benches/response.sp, in degrees
PHASES = [0, 33, 131, 295, 164, 98, 98, 164, 295, 131, 33]


def moved(f0_scale=1.0, damping_scale=1.0):
    """The designed filter with its centre moved by f0_scale and its damping scaled."""
    import copy
    d = dsg.design()
    integrators = copy.deepcopy(d.integrators)
    for integ in integrators:
        integ.feedback *= f0_scale
        for branch in integ.branches:
            if branch.kind == "damping":
                branch.value *= damping_scale
    return integrators


def design_pairs():
    poles = dsg.poles(dsg.design().integrators)
    return [p for p in poles if abs(p) > 0.5 and p.imag > 0]


def response_record(integrators, slow=0.0, radius=0.99, count=72, start=18, noise=0.0):
    """Input from HISTORY samples ahead of the output, as the response bench reads them."""
    t = 0.119e-6 + np.arange(start + count) / RATE
    u = sum(0.04 * np.sin(2 * math.pi * f * t + math.radians(p)) for f, p in zip(TONES, PHASES))
    y = dsg.simulate(integrators, u)[:, dsg.NODES.index("vo")]
    y = y + slow * radius ** np.arange(len(y)) + noise * np.random.default_rng(3).standard_normal(len(y))
    return u[start - HISTORY:], y[start:]


def fitted(u, y, **options):
    b, a, residual, _ = ms.structured_fit(u, y, design_pairs(), **options)
    f0, _, _ = ms.band_centre(b, a, RATE)
    gain = 20 * math.log10(abs(ms.evaluate(b, a, [200e3], RATE)[0]))
    return f0, gain, residual


def test_structured_fit_identifies_design():
    d = dsg.design()
    truth = dsg.figures(d.integrators)
    f0, gain, residual = fitted(*response_record(d.integrators))
    assert residual < 1e-9
    assert f0 == pytest.approx(truth["f0_hz"], rel=1e-7)
    assert gain == pytest.approx(truth["gain_db"], abs=1e-5)


@pytest.mark.parametrize("slow,radius", [(0.02, 0.99), (0.05, 0.97), (0.1, 0.995)])
def test_fit_holds_centre_with_slow_mode(slow, radius):
    truth = dsg.figures(dsg.design().integrators)
    f0, gain, _ = fitted(*response_record(dsg.design().integrators, slow, radius, noise=0.3e-6))
    assert f0 == pytest.approx(truth["f0_hz"], rel=2e-4)
    assert gain == pytest.approx(truth["gain_db"], abs=0.005)


def test_short_record_leaves_centre_to_noise():
    # 56 samples span less than half the beat of the two pole pairs
    truth = dsg.figures(dsg.design().integrators)["f0_hz"]
    errors = {}
    for count in (56, 72):
        f0, _, _ = fitted(*response_record(dsg.design().integrators, 0.02, 0.99, count=count, noise=0.3e-6))
        errors[count] = abs(f0 / truth - 1)
    assert errors[56] > 5e-4
    assert errors[72] < 5e-5


@pytest.mark.parametrize("scale", [1.02, 1 / 1.02])
def test_fit_reports_moved_centre(scale):
    # feedback capacitors scaled by s move the centre by about 1/s
    integrators = moved(f0_scale=scale, damping_scale=0.9)
    truth = dsg.figures(integrators)["f0_hz"]
    assert abs(truth / dsg.design().rounded["f0_hz"] - 1) > 0.015
    f0, _, _ = fitted(*response_record(integrators, 0.02, 0.99, noise=0.3e-6))
    assert f0 == pytest.approx(truth, rel=2e-4)


def test_fit_sees_doubled_and_inverted_gain():
    u, y = response_record(dsg.design().integrators, 0.02, 0.99)
    _, base, _ = fitted(u, y)
    _, doubled, _ = fitted(u, 2 * y)
    assert doubled - base == pytest.approx(6.0206, abs=1e-4)
    b, a, _, _ = ms.structured_fit(u, -y, design_pairs())
    b0, a0, _, _ = ms.structured_fit(u, y, design_pairs())
    ratio = ms.evaluate(b, a, [200e3], RATE)[0] / ms.evaluate(b0, a0, [200e3], RATE)[0]
    assert abs(ratio + 1) < 1e-6


def test_fit_reads_slow_mode_radius():
    u, y = response_record(dsg.design().integrators, 0.02, 0.97)
    _, _, _, radius = ms.structured_fit(u, y, design_pairs())
    assert radius == pytest.approx(0.97, abs=1e-6)


def test_fit_needs_input_ahead_and_enough_samples():
    u, y = response_record(dsg.design().integrators)
    with pytest.raises(ms.MeasurementError):
        ms.structured_fit(u[HISTORY - 2:], y, design_pairs(), taps=6)
    with pytest.raises(ms.MeasurementError):
        ms.structured_fit(u[:HISTORY + 30], y[:30], design_pairs())


def test_recursive_filter_known_answer():
    impulse = np.zeros(6)
    impulse[0] = 1.0
    out = ms.recursive_filter([1.0, 1.0], [1.0, -0.5], impulse)
    assert np.allclose(out, [1.0, 1.5, 0.75, 0.375, 0.1875, 0.09375])
    assert np.allclose(ms.recursive_filter([2.0], [1.0], impulse), 2 * impulse)


# ---------------------------------------------------------------- free response fitted from the record
def tone_record(integrators, amplitude=0.1, count=30, start=10):
    n = np.arange(start + count)
    u = amplitude * np.sin(2 * math.pi * 200e3 * (n + 0.476) / RATE)
    y = dsg.simulate(integrators, u)[:, dsg.NODES.index("vo")]
    return u[start:], y[start:]


def tone_gain_db(u, y, denominator, window=20):
    out = ms.steady_tones(y, [200e3], RATE, denominator, window)[0]
    return 20 * math.log10(abs(out / ms.tone(u[-window:], 200e3, RATE)))


def test_fitted_poles_read_moved_filter():
    # centre 1% low, pole radii moved by up to 1e-3
    integrators = moved(f0_scale=1.01, damping_scale=0.8)
    radii = np.sort(np.abs(dsg.poles(integrators)))
    designed = np.sort(np.abs(dsg.poles(dsg.design().integrators)))
    assert abs(dsg.figures(integrators)["f0_hz"] / dsg.design().rounded["f0_hz"] - 1) > 0.008
    assert np.max(np.abs(radii[1:] - designed[1:])) > 5e-4
    exact = 20 * math.log10(abs(dsg.tone_gain(integrators, 200e3)))
    u, y = tone_record(integrators)
    fitted_db = tone_gain_db(u, y, ms.tone_denominator(y, [200e3], RATE))
    designed_db = tone_gain_db(u, y, design_denominator())
    assert fitted_db == pytest.approx(exact, abs=0.01)
    assert abs(designed_db - exact) > 0.02


def test_fitted_poles_catch_amplitude_and_sign():
    integrators = moved(f0_scale=1.01, damping_scale=0.8)
    u, y = tone_record(integrators)
    a = ms.tone_denominator(y, [200e3], RATE)
    base = ms.steady_tones(y, [200e3], RATE, a, 20)[0]
    doubled = ms.steady_tones(2 * y, [200e3], RATE, ms.tone_denominator(2 * y, [200e3], RATE), 20)[0]
    inverted = ms.steady_tones(-y, [200e3], RATE, ms.tone_denominator(-y, [200e3], RATE), 20)[0]
    assert abs(doubled / base - 2) < 1e-6
    assert abs(inverted / base + 1) < 1e-6


def test_fitted_poles_need_enough_samples():
    with pytest.raises(ms.MeasurementError):
        ms.tone_denominator(np.ones(12), [200e3], RATE)


def test_thd_with_fitted_poles():
    integrators = moved(f0_scale=1.01, damping_scale=0.8)
    n = np.arange(70)
    t = (n + 0.476) / RATE
    y = dsg.simulate(integrators, 0.8 * np.sin(2 * math.pi * 200e3 * t))[:, dsg.NODES.index("vo")][-30:]
    harmonics = [200e3, 400e3, 600e3]
    assert ms.thd_steady(y, 200e3, RATE, ms.tone_denominator(y, harmonics, RATE), 20) < -90
    t = t[-30:]
    for scale in (1, 2):
        distorted = y + scale * (0.8e-3 * np.sin(2 * math.pi * 400e3 * t) + 0.2e-3 * np.sin(2 * math.pi * 600e3 * t + 1))
        a = ms.tone_denominator(distorted, harmonics, RATE)
        fundamental = abs(ms.steady_tones(distorted, [200e3], RATE, a, 20)[0])
        expected = 10 * math.log10(scale ** 2 * (0.8e-3 ** 2 + 0.2e-3 ** 2) / fundamental ** 2)
        assert ms.thd_steady(distorted, 200e3, RATE, a, 20) == pytest.approx(expected, abs=0.1)
