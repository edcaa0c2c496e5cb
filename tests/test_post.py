# ============================================================================
# test_post.py: bench figures from synthetic waveform files
# ============================================================================
import math

import numpy as np
import pytest

from parlad import design as dsg
from parlad import measure as ms
from parlad import post

RATE = 4e6
STEP = 2.5e-9
# tone phases of benches/response.sp, in degrees
PHASES = [0, 33, 131, 295, 164, 98, 98, 164, 295, 131, 33]
# the response record runs two periods past its last sample
RESPONSE_STOP = post.RESPONSE_START + (post.RESPONSE_SAMPLES + 2) / RATE


def write_wave(path, columns):
    """Write columns as ngspice wrdata does: a time column before each vector."""
    time = columns[0]
    rows = []
    for values in columns[1:]:
        rows += [time, values]
    np.savetxt(path, np.column_stack(rows))


def phase_clock(time, vdd=3.3):
    # p1e high from 5 ns to 120 ns of every period
    phase = np.mod(time, 1 / RATE)
    return np.where((phase > 5e-9) & (phase < 120e-9), vdd, 0.0)


def held(samples, time):
    """A staircase that holds sample n from its instant to the next one."""
    index = np.clip(np.floor((time - 110e-9) * RATE).astype(int), 0, len(samples) - 1)
    return samples[index]


def filter_record(stop, tones, gain=1.0, slow=0.0, radius=0.99, noise=0.0, integrators=None):
    d = dsg.design()
    n = int(stop * RATE) + 2
    instants = 119e-9 + np.arange(n) / RATE
    u = sum(0.04 * np.sin(2 * math.pi * f * instants + math.radians(p)) for f, p in zip(tones, PHASES))
    y = gain * dsg.simulate(integrators or d.integrators, u)[:, dsg.NODES.index("vo")] + slow * radius ** np.arange(n)
    y = y + noise * np.random.default_rng(7).standard_normal(n)
    time = np.arange(0, stop - 1e-9, STEP) + 0.3e-9
    return time, held(u, time), held(y, time)


def test_phase_edges_on_grid():
    time = np.arange(0, 20e-6, 0.5e-9)
    edges = post.phase_edges(time, phase_clock(time), 1.65, 3e-6, 40)
    assert np.allclose(np.diff(edges), 1 / RATE, atol=1e-12)
    assert edges[0] == pytest.approx(3e-6 + 120e-9, abs=1e-9)


def test_phase_edges_too_few_fails():
    time = np.arange(0, 5e-6, 0.5e-9)
    with pytest.raises(ms.MeasurementError):
        post.phase_edges(time, phase_clock(time), 1.65, 3e-6, 40)


def test_response_figures_from_file(tmp_path):
    d = dsg.design()
    time, vin, vout = filter_record(RESPONSE_STOP, post.RESPONSE_TONES)
    idd = np.full_like(time, -1e-3)
    write_wave(tmp_path / "response.txt", [time, vin, vout, phase_clock(time), idd, np.zeros_like(time)])
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 12.5\n")
    figures = post.response(tmp_path, 3.3, 1.2)
    assert figures["f0_khz"] == pytest.approx(d.rounded["f0_hz"] / 1e3, rel=2e-3)
    assert figures["passband_db"] == pytest.approx(d.rounded["gain_db"], abs=0.02)
    assert figures["att100_db"] == pytest.approx(d.rounded["att100_db"], abs=0.05)
    assert figures["power_mw"] == pytest.approx(3.3, rel=1e-3)


def response_figures(tmp_path, **record):
    stop = post.RESPONSE_START + (post.RESPONSE_SAMPLES + 2) / RATE
    time, vin, vout = filter_record(stop, post.RESPONSE_TONES, **record)
    write_wave(tmp_path / "response.txt", [time, vin, vout, phase_clock(time), -np.ones_like(time) * 1e-3,
                                           np.zeros_like(time)])
    return post.response(tmp_path, 3.3, 1.2)


@pytest.mark.parametrize("slow,radius", [(0.02, 0.99), (0.05, 0.97), (0.1, 0.995)])
def test_response_with_slow_mode_is_well_determined(tmp_path, slow, radius):
    # 0.3 uV of white noise, several times what the fit leaves in transistor records
    d = dsg.design()
    figures = response_figures(tmp_path, slow=slow, radius=radius, noise=0.3e-6)
    assert figures["f0_khz"] == pytest.approx(d.rounded["f0_hz"] / 1e3, rel=2e-4)
    assert figures["passband_db"] == pytest.approx(d.rounded["gain_db"], abs=0.01)
    assert figures["att100_db"] == pytest.approx(d.rounded["att100_db"], abs=0.05)
    assert figures["att400_db"] == pytest.approx(d.rounded["att400_db"], abs=0.02)
    assert figures["fit_f0_spread_pct"] < 0.02 and figures["fit_gain_spread_db"] < 0.02


@pytest.mark.parametrize("later", [0, 4])
def test_response_start_can_move(tmp_path, monkeypatch, later):
    d = dsg.design()
    monkeypatch.setattr(post, "RESPONSE_START", post.RESPONSE_START + later / RATE)
    figures = response_figures(tmp_path, slow=0.02, noise=0.3e-6)
    assert figures["f0_khz"] == pytest.approx(d.rounded["f0_hz"] / 1e3, rel=2e-4)
    assert figures["fit_f0_spread_pct"] < 0.02 and figures["fit_gain_spread_db"] < 0.01


@pytest.mark.parametrize("scale", [1.02, 1 / 1.02])
def test_response_reads_moved_centre(tmp_path, scale):
    # feedback capacitors scaled by s move the centre by about 1/s
    import copy
    integrators = copy.deepcopy(dsg.design().integrators)
    for integ in integrators:
        integ.feedback *= scale
    truth = dsg.figures(integrators)["f0_hz"]
    assert abs(truth / dsg.design().rounded["f0_hz"] - 1) > 0.015
    figures = response_figures(tmp_path, slow=0.02, integrators=integrators, noise=0.3e-6)
    assert figures["f0_khz"] == pytest.approx(truth / 1e3, rel=2e-4)


def test_response_spread_shows_unmodelled_modes(tmp_path):
    # two slow modes where the fit has room for one move f0 by about 0.4%
    time, vin, vout = filter_record(RESPONSE_STOP, post.RESPONSE_TONES, slow=0.05, radius=0.9)
    extra = 0.05 * 0.97 ** np.clip(np.floor((time - 110e-9) * RATE), 0, None)
    write_wave(tmp_path / "response.txt", [time, vin, vout + extra, phase_clock(time),
                                           -np.ones_like(time) * 1e-3, np.zeros_like(time)])
    figures = post.response(tmp_path, 3.3, 1.2)
    assert abs(figures["f0_khz"] * 1e3 / dsg.design().rounded["f0_hz"] - 1) > 1e-3
    assert figures["fit_f0_spread_pct"] > 0.1


def test_response_needs_the_whole_record(tmp_path):
    # an 18.8 us record holds too few samples after RESPONSE_START
    time, vin, vout = filter_record(18.8e-6, post.RESPONSE_TONES)
    write_wave(tmp_path / "response.txt", [time, vin, vout, phase_clock(time), -np.ones_like(time) * 1e-3,
                                           np.zeros_like(time)])
    with pytest.raises(ms.MeasurementError):
        post.response(tmp_path, 3.3, 1.2)


def test_response_sees_half_gain(tmp_path):
    time, vin, vout = filter_record(RESPONSE_STOP, post.RESPONSE_TONES, gain=0.5)
    write_wave(tmp_path / "response.txt", [time, vin, vout, phase_clock(time), -np.ones_like(time) * 1e-3,
                                           np.zeros_like(time)])
    figures = post.response(tmp_path, 3.3, 1.2)
    assert figures["passband_db"] == pytest.approx(dsg.design().rounded["gain_db"] - 6.02, abs=0.03)


def spiked_residual_peak(tmp_path, spike, index=46):
    """fit_residual_peak_uv of a clean record with one output sample of the fitted record raised by spike."""
    time, vin, vout = filter_record(RESPONSE_STOP, post.RESPONSE_TONES, slow=0.02, noise=0.3e-6)
    # sample n is read 0.5 ns before the n-th fall of p1e after RESPONSE_START
    held_from = math.floor((post.RESPONSE_START + 119.5e-9) * RATE + index) / RATE + 110e-9
    step = (time >= held_from) & (time < held_from + 1 / RATE)
    write_wave(tmp_path / "response.txt", [time, vin, vout + spike * step, phase_clock(time),
                                           -np.ones_like(time) * 1e-3, np.zeros_like(time)])
    return post.response(tmp_path, 3.3, 1.2)["fit_residual_peak_uv"]


def test_fit_residual_peak_of_a_clean_record(tmp_path):
    # 0.3 uV of white noise leaves about twice that as the largest sample
    assert spiked_residual_peak(tmp_path, 0.0) < 1.5


@pytest.mark.parametrize("spike", [36e-6, -36e-6])
def test_fit_residual_peak_shows_a_spike(tmp_path, spike):
    # the fit takes up about a quarter of a lone sample in mid-record
    assert 25 < spiked_residual_peak(tmp_path, spike) < 36


@pytest.mark.parametrize("index", [20, 46])
def test_fit_residual_peak_doubles_with_the_spike(tmp_path, index):
    single = spiked_residual_peak(tmp_path, 36e-6, index)
    assert spiked_residual_peak(tmp_path, 72e-6, index) / single == pytest.approx(2.0, rel=0.05)
    assert spiked_residual_peak(tmp_path, 18e-6, index) / single == pytest.approx(0.5, rel=0.05)


def known_record(spike):
    """Forced part, one free mode of each pair, a slow mode and a constant, with one spike at sample 40."""
    pairs = post.design_pole_pairs()
    a = ms.pole_polynomial(pairs)
    b = np.array([0.0, 0.02, -0.01, 0.0, 0.01, -0.02, 0.0])
    u = np.sin(0.3 * np.arange(80)) + 0.5 * np.cos(1.1 * np.arange(80))
    n = np.arange(72)
    free = 1e-3 * (pairs[0] ** n).real + 2e-3 * (pairs[1] ** n).imag + 5e-3 * 0.98 ** n + 0.01
    y = ms.recursive_filter(b, a, u)[8:] + free + np.where(n == 40, spike, 0.0)
    return u, y, b, a


def test_fit_residual_of_a_known_record():
    u, y, b, a = known_record(0.0)
    assert np.abs(post.fit_residual(u, y, b, a, 0.98, 0)).max() < 1e-9
    # a numerator off by 1% leaves the forced part in the residual
    assert np.abs(post.fit_residual(u, y, 1.01 * b, a, 0.98, 0)).max() > 1e-4

    # the free columns take up a few percent of a lone spike
    u, y, b, a = known_record(36e-6)
    residual = post.fit_residual(u, y, b, a, 0.98, 0)
    assert np.argmax(np.abs(residual)) == 40
    assert 32 < residual[40] * 1e6 < 36
    assert post.fit_residual(*known_record(72e-6), 0.98, 0)[40] == pytest.approx(2 * residual[40], rel=1e-6)


def test_fit_residual_with_a_real_pole_fails():
    a = np.poly([0.9, 0.5, 0.8 * np.exp(0.3j), 0.8 * np.exp(-0.3j)]).real
    with pytest.raises(ms.MeasurementError):
        post.fit_residual(np.ones(80), np.ones(72), [1.0], a, 0.98, 0)


def test_response_garbled_file_fails(tmp_path):
    (tmp_path / "response.txt").write_text("0 1 0 2 0 3 0 4 0 5\nnot numbers\n")
    with pytest.raises(ms.MeasurementError):
        post.response(tmp_path, 3.3, 1.2)


def test_thd_figure_from_file(tmp_path):
    d = dsg.design()
    stop = 19.3e-6
    n = int(stop * RATE) + 2
    instants = 119e-9 + np.arange(n) / RATE
    u = 0.8 * np.sin(2 * math.pi * 200e3 * instants)
    y = dsg.simulate(d.integrators, u)[:, dsg.NODES.index("vo")]
    y = y + 1e-3 * np.sin(2 * math.pi * 600e3 * instants)
    time = np.arange(0, stop - 1e-9, STEP) + 0.3e-9
    write_wave(tmp_path / "thd.txt", [time, held(u, time), held(y, time), phase_clock(time)])
    figures = post.thd(tmp_path, 3.3, 1.2)
    expected = 20 * math.log10(1e-3 / (figures["out_vpp"] / 2))
    assert figures["thd_db"] == pytest.approx(expected, abs=0.3)
    # the window lies where the tone has built up to its steady swing
    assert figures["window_vpp"] == pytest.approx(figures["out_vpp"], rel=0.1)
    assert figures["out_vpp"] == pytest.approx(1.6, rel=0.02)


def test_cpu_seconds_missing_log(tmp_path):
    assert post.cpu_seconds(tmp_path) is None


def test_filterbench_deck_keeps_levels_and_sets_step():
    from parlad import filterbench
    text = filterbench.deck("response", "* header", "/some/cells.spice", ("0.6n", "pivrel=0.1"))
    assert ".include /some/cells.spice" in text
    assert "circuits/ota.spice" not in text and "circuits/tgate.spice" not in text
    assert "circuits/int1.spice" in text and "circuits/parlad.spice" in text
    assert "benches/harness.inc" in text
    tran = [line for line in text.splitlines() if line.startswith(".tran")]
    assert tran and tran[0].split()[4] == "0.6n"
    options = [line for line in text.splitlines() if line.startswith(".options")]
    assert options and options[0].endswith("pivrel=0.1")


# ---------------------------------------------------------------- supply of the record
@pytest.mark.parametrize("level,vdd,ok", [(3.0, 3.0, True), (3.3, 3.0, False), (3.0, 3.3, False),
                                          (3.05, 3.0, True), (3.07, 3.0, False), (3.6, 3.6, True)])
def test_clock_must_run_at_the_corner_supply(level, vdd, ok):
    time = np.arange(0, 5e-6, 0.5e-9)
    clock = phase_clock(time, level)
    if ok:
        assert post.check_supply(time, clock, vdd, 1e-6) == pytest.approx(level)
    else:
        with pytest.raises(ms.MeasurementError):
            post.check_supply(time, clock, vdd, 1e-6)


def test_flat_clock_fails():
    time = np.arange(0, 5e-6, 0.5e-9)
    with pytest.raises(ms.MeasurementError):
        post.check_supply(time, np.full_like(time, 3.0), 3.0, 1e-6)


def test_response_at_3v3_fails_at_a_3v0_corner(tmp_path, monkeypatch):
    time, vin, vout = filter_record(RESPONSE_STOP, post.RESPONSE_TONES)
    write_wave(tmp_path / "response.txt", [time, vin, vout, phase_clock(time, 3.3), -np.ones_like(time) * 1e-3,
                                           np.zeros_like(time)])
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 12.5\n")
    with pytest.raises(ms.MeasurementError):
        post.response(tmp_path, 3.0, 1.08)
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    assert post.main(["response", "--dir", str(tmp_path)]) == 0
    monkeypatch.setenv("SIGNOFF_VDD", "3.0")
    assert post.main(["response", "--dir", str(tmp_path)]) == 1


def test_thd_at_3v3_fails_at_a_3v0_corner(tmp_path):
    time = np.arange(0, 19.3e-6 - 1e-9, STEP) + 0.3e-9
    values = np.sin(2 * math.pi * 200e3 * time)
    write_wave(tmp_path / "thd.txt", [time, values, values, phase_clock(time, 3.3)])
    with pytest.raises(ms.MeasurementError):
        post.thd(tmp_path, 3.0, 1.08)


@pytest.mark.parametrize("name", ["empty_wave.txt", "garbled_wave.txt", "short_row_wave.txt"])
@pytest.mark.parametrize("bench", ["response", "thd"])
def test_bench_fails_on_bad_wave(tmp_path, name, bench):
    import shutil
    from pathlib import Path
    shutil.copy(Path(__file__).parent / "cases" / name, tmp_path / f"{bench}.txt")
    with pytest.raises(ms.MeasurementError):
        getattr(post, bench)(tmp_path, 3.3, 1.2)


@pytest.mark.parametrize("bench", ["response", "thd"])
def test_bench_fails_on_missing_wave(tmp_path, bench):
    with pytest.raises(ms.MeasurementError):
        getattr(post, bench)(tmp_path, 3.3, 1.2)
