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
import functools
import math
import re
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


@pytest.mark.xfail(strict=True, raises=ms.MeasurementError,
                   reason="listed miss: the record ends at 14 us, and the reading with free pole pairs needs "
                          "the record to 22 us (trim-free-poles.md)")
def test_tone_gain_of_transistor_record(tmp_path):
    # The first 14 us of a 30 us run of the trim deck at tt_sample_3 and code
    # 15, kept only around the sampling instants. Free poles fitted over the
    # whole 30 us read +0.240 dB there.
    shutil.copy(Path(__file__).parent / "cases" / "trim_tt_sample_3_tone.txt", tmp_path / "tone.txt")
    assert trim.tone_gain_db(tmp_path, 3.3) == pytest.approx(0.240, abs=0.02)


@pytest.mark.parametrize("name,gain_db", [
    ("trim_tt_tone.txt", 0.0090),            # code 15
    ("trim_tt_shifted_tone.txt", 1.4517),    # code 15, ten units beside each input branch
])
def test_tone_gain_of_long_transistor_record(tmp_path, name, gain_db):
    # The first 22.4 us of 30 us runs of the trim deck at tt, kept only around
    # the sampling instants. The same fit over the whole 30 us reads gain_db,
    # and the designed poles over 6 to 14 us read within 0.002 dB of it.
    shutil.copy(Path(__file__).parent / "cases" / name, tmp_path / "tone.txt")
    assert trim.tone_gain_db(tmp_path, 3.3) == pytest.approx(gain_db, abs=0.005)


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


# ---------------------------------------------------------------- centre moved inside the f0 row
def wired_filter(code=dsg.TRIM_NOMINAL, gain=1.0, feedback=1.0, extra_units=0.0):
    """The design at a code with the drawn wiring beside the input branches; gain
    scales both input branches, feedback scales every integrating capacitor."""
    design = dsg.design()
    integrators = copy.deepcopy(design.integrators)
    for integ in integrators:
        integ.feedback *= feedback
        for branch in integ.branches:
            if branch.source == "in":
                units = dsg.TRIM_C0 + code + extra_units
                branch.value = gain * (units * design.trim_unit + dsg.INPUT_WIRING)
    return integrators


@functools.lru_cache(maxsize=None)
def centre_feedback(shift):
    """Feedback scale that moves the centre of the wired design by shift."""
    target = (1 + shift) * dsg.figures(wired_filter())["f0_hz"]
    feedback = 1 / (1 + shift)
    for _ in range(6):
        feedback *= dsg.figures(wired_filter(feedback=feedback))["f0_hz"] / target
    return feedback


def right_code(**settings):
    """Code whose exact gain lies nearest 0 dB."""
    return int(np.argmin([abs(exact_db(wired_filter(code=code, **settings))) for code in range(2 ** dsg.TRIM_BITS)]))


@pytest.mark.parametrize("shift", [-0.02, 0.02])
@pytest.mark.parametrize("offset_db", [0.0, 1.0, -1.2])
def test_tone_gain_with_centre_moved(tmp_path, shift, offset_db):
    # Designed poles read these records about 0.2 dB off (0.1 dB for each 1%).
    feedback = centre_feedback(shift)
    gain = 10 ** (offset_db / 20)
    integrators = wired_filter(gain=gain, feedback=feedback)
    assert dsg.figures(integrators)["f0_hz"] == pytest.approx((1 + shift) * dsg.figures(wired_filter())["f0_hz"],
                                                              rel=5e-4)
    write_tone(tmp_path, integrators)
    reading = trim.tone_gain_db(tmp_path, 3.3)
    assert reading == pytest.approx(exact_db(integrators), abs=0.02)
    assert trim.pick(reading) == right_code(gain=gain, feedback=feedback)


@pytest.mark.parametrize("shift", [-0.02, 0.02])
def test_tone_gain_with_centre_moved_and_noise(tmp_path, shift):
    # 2 uV rms of seeded noise, twenty times the residual of a transistor
    # record, and a slow mode as from common-mode settling
    feedback = centre_feedback(shift)
    noise = np.random.default_rng(7).normal(0.0, 2e-6, 200)
    integrators = wired_filter(gain=10 ** (0.7 / 20), feedback=feedback)
    write_tone(tmp_path, integrators, extra=lambda n: noise[n] + 3e-3 * 0.93 ** n)
    reading = trim.tone_gain_db(tmp_path, 3.3)
    assert reading == pytest.approx(exact_db(integrators), abs=0.02)
    assert trim.pick(reading) == right_code(gain=10 ** (0.7 / 20), feedback=feedback)


def wide_filter(gain=1.3):
    """Ideal filter of the second bandwidth setting, 100 kHz wide, 0 dB at the centre times gain."""
    integrators, _ = dsg.equalise(dsg.equations(dsg.ladder(bandwidth=2 * dsg.BANDWIDTH), compensate_load=False))
    for branch in integrators[0].branches:
        if branch.source == "in":
            branch.value *= gain
    return integrators


def test_wide_setting_poles():
    radii = sorted(abs(p) for p in dsg.poles(wide_filter()))
    assert radii == pytest.approx([0.030, 0.936, 0.936, 0.954, 0.954], abs=2e-3)


def test_tone_gain_of_wide_setting(tmp_path):
    integrators = wide_filter()
    write_tone(tmp_path, integrators)
    reading = trim.tone_gain_db(tmp_path, 3.3, dsg.poles(integrators))
    assert reading == pytest.approx(exact_db(integrators), abs=0.02)
    assert reading == pytest.approx(20 * math.log10(1.3), abs=0.05)


def test_wide_record_read_at_narrow_poles_fails(tmp_path):
    # The wide pairs lie 16 kHz and 22 kHz from the narrow ones, beyond what
    # the reading may move a pair.
    write_tone(tmp_path, wide_filter())
    with pytest.raises(ms.MeasurementError):
        trim.tone_gain_db(tmp_path, 3.3)


def test_pairs_far_from_their_start_fail():
    start = [0.975 * np.exp(2j * math.pi * 182.6e3 / RATE)]
    trim.check_pairs([0.975 * np.exp(2j * math.pi * 186e3 / RATE)], start)
    for moved in (0.975 * np.exp(2j * math.pi * 193e3 / RATE), 0.96 * np.exp(2j * math.pi * 182.6e3 / RATE)):
        with pytest.raises(ms.MeasurementError):
            trim.check_pairs([moved], start)


# ---------------------------------------------------------------- pick with the input wiring
def test_effective_c0_holds_the_wiring():
    # 10.3 fF of wiring beside a 7.00 fF LSB
    assert dsg.design().trim_unit == pytest.approx(7.00e-15, abs=0.01e-15)
    assert trim.effective_c0() == pytest.approx(38 + 10.3 / 7.00, abs=0.01)


def test_pick_with_wiring():
    assert trim.pick(1.912) == 4
    assert ms.pick_code(1.912) == 5         # C0 of 38 alone is one code off
    assert trim.pick(-1.912) == 28          # the other sign moves the other way
    assert trim.pick(0.0) == trim.NOMINAL_CODE


def test_pick_catches_doubled_c0():
    assert ms.pick_code(1.912, c0=2 * trim.effective_c0()) != trim.pick(1.912)


def test_pick_on_wired_filter():
    # Input branches 1.912 dB high at code 15, wiring drawn beside them
    gain = 10 ** ((1.912 - exact_db(wired_filter())) / 20)
    assert exact_db(wired_filter(gain=gain)) == pytest.approx(1.912, abs=1e-6)
    assert trim.pick(1.912) == right_code(gain=gain) == 4
    assert abs(exact_db(wired_filter(code=4, gain=gain))) < 0.06


def test_pick_from_another_code():
    # A gain read with code 7 is picked about code 7, not code 15.
    gain = 10 ** ((0.32 - exact_db(wired_filter(code=7))) / 20)
    assert exact_db(wired_filter(code=7, gain=gain)) == pytest.approx(0.32, abs=1e-6)
    assert trim.pick(0.32, 7) == right_code(gain=gain) == 5
    assert trim.pick(0.32) == 13


# ---------------------------------------------------------------- shifted case
def test_shift_lines_beside_each_input_branch():
    lines = trim.shift_lines()
    cells = [line.split("$")[0].split() for line in lines if not line.startswith("*")]
    assert len(cells) == 4 * trim.SHIFT_UNITS
    pairs = {(cell[1], cell[2]) for cell in cells}
    assert pairs == {("rdirp", "l2p"), ("rdirn", "l2n"), ("rdelp", "l3p"), ("rdeln", "l3n")}
    for cell in cells:
        assert cell[3:] == ["cap_cmim", "w=2.11u", "l=2.11u"]
    assert len({cell[0] for cell in cells}) == len(cells)


def test_shift_raises_the_gain_by_about_1p5_db():
    rise = exact_db(wired_filter(extra_units=trim.SHIFT_UNITS)) - exact_db(wired_filter())
    assert rise == pytest.approx(20 * math.log10((trim.effective_c0() + 25) / (trim.effective_c0() + 15)), abs=1e-3)
    assert 1.3 < rise < 1.6


def test_shifted_filter_is_trimmed_back():
    # The first pick from code 15 leaves about 0.28 dB, the second, from both
    # readings, the right code.
    units = trim.SHIFT_UNITS
    pick_db = exact_db(wired_filter(extra_units=units))
    first = trim.pick(pick_db)
    verify_db = exact_db(wired_filter(code=first, extra_units=units))
    assert first <= trim.NOMINAL_CODE - 3 and verify_db > 0.2
    code = trim.repick(pick_db, first, verify_db)
    assert code == right_code(extra_units=units) == 5
    assert abs(exact_db(wired_filter(code=code, extra_units=units))) < 0.06


@pytest.mark.parametrize("offset_db", [1.9, -1.9])
def test_repick_of_a_multiplicative_error_keeps_the_code(offset_db):
    gain = 10 ** (offset_db / 20)
    pick_db = exact_db(wired_filter(gain=gain))
    first = trim.pick(pick_db)
    verify_db = exact_db(wired_filter(code=first, gain=gain))
    assert abs(first - trim.NOMINAL_CODE) >= 8
    assert trim.repick(pick_db, first, verify_db) == first == right_code(gain=gain)


def test_repick_near_the_nominal_code_uses_the_drawn_c0():
    assert trim.repick(0.30, 14, 0.12) == trim.pick(0.12, 14)


@pytest.mark.parametrize("pick_db,verify_db", [(1.4, 1.4), (1.4, 2.8), (-1.4, 0.3)])
def test_repick_of_readings_that_ignore_the_code_fails(pick_db, verify_db):
    with pytest.raises(ms.MeasurementError):
        trim.repick(pick_db, 7, verify_db)


CELLS = """* cells
.subckt int1 inp inn p1 vdd vss
XT2P_XC0_01 rdirp l2p cap_cmim w=2.11u l=2.11u
XT2N_XC0_01 rdirn l2n cap_cmim w=2.11u l=2.11u
XT3P_XC0_01 rdelp l3p cap_cmim w=2.11u l=2.11u
XT3N_XC0_01 rdeln l3n cap_cmim w=2.11u l=2.11u
.ends int1
.subckt ota inp inn outp outn vdd vss
.ends ota
"""


def test_shifted_netlist_adds_cells_inside_int1(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    out = trim.shifted_netlist(tmp_path / "cells.spice", tmp_path / "run" / "shifted.spice").read_text()
    body = out[out.index(".subckt int1"):out.index(".ends int1")]
    assert body.count(trim.SHIFT_PREFIX) == 4 * trim.SHIFT_UNITS
    assert out.count(trim.SHIFT_PREFIX) == 4 * trim.SHIFT_UNITS
    assert out.replace("\n".join(trim.shift_lines()) + "\n", "") == CELLS
    assert (tmp_path / "cells.spice").read_text() == CELLS


@pytest.mark.parametrize("text", [
    CELLS.replace(".subckt int1", ".subckt int9").replace(".ends int1", ".ends int9"),   # no int1
    CELLS.replace("rdelp l3p", "rdelp l7p"),                                              # a branch net missing
    CELLS + CELLS,                                                                         # two int1
])
def test_shifted_netlist_without_its_branches_fails(tmp_path, text):
    (tmp_path / "cells.spice").write_text(text)
    with pytest.raises(ms.MeasurementError):
        trim.shifted_netlist(tmp_path / "cells.spice", tmp_path / "shifted.spice")


# ---------------------------------------------------------------- runs of the procedure
class FakeBench:
    """Stands in for the transient runs: a gain at the trim point and at the corner for each code."""

    def __init__(self, monkeypatch, point_db, corner_db):
        self.calls, self.rounds = [], []
        self.point_db, self.corner_db = point_db, corner_db
        monkeypatch.setattr(trim, "run", self.run)
        monkeypatch.setattr(trim, "side_by_side", self.side_by_side)
        monkeypatch.setattr(trim, "tone_gain_db", self.gain)
        monkeypatch.setattr(trim, "cm_start", lambda path: 10.0)

    def run(self, folder, name, make_deck):
        deck = make_deck(("5n", ""))
        code = int(re.search(r"code=(\d+)", deck).group(1))
        self.calls.append(name)
        at_point = deck.startswith("Parlad trim point")
        return (("point" if at_point else "corner", code), 100.0 + len(self.calls), len(self.calls) % 2)

    def side_by_side(self, folder, jobs):
        self.rounds.append([name for name, _ in jobs])
        return [self.run(folder, name, deck) for name, deck in jobs]

    def gain(self, path, vdd):
        where, code = path
        table = self.point_db if where == "point" else self.corner_db
        return table(code)


def step_db(offset, extra=0.0):
    """Gain of a filter offset dB high at code 15 whose input carries extra units."""
    c0 = trim.effective_c0() + extra
    return lambda code: offset + 20 * math.log10((c0 + code) / (c0 + 15))


HEADER_TT = ".lib x mos_tt\n.temp 27\n"
HEADER_COLD = ".lib x mos_ss\n.temp -40\n"


def test_trim_point_keeping_the_code_runs_once(tmp_path, monkeypatch):
    bench = FakeBench(monkeypatch, step_db(0.01), step_db(0.01))
    figures = trim.procedure(tmp_path, HEADER_TT, "cells.spice", 3.3, 1.2)
    assert bench.rounds == [["pick"]]
    assert figures["code"] == 15 and figures["gain_db"] == pytest.approx(0.01)
    assert figures["hold_run"] == 0 and figures["runs"] == 1 and figures["cpu_s"] == figures["pick_cpu_s"]


def test_corner_runs_pick_and_hold_side_by_side(tmp_path, monkeypatch):
    bench = FakeBench(monkeypatch, step_db(0.01), step_db(-0.2))
    figures = trim.procedure(tmp_path, HEADER_COLD, "cells.spice", 3.0, 1.2)
    assert bench.rounds == [["pick", "hold_15"]]
    assert figures["code"] == 15 and figures["gain_db"] == pytest.approx(-0.2)
    assert figures["cpu_s"] == pytest.approx(figures["pick_cpu_s"] + figures["hold_cpu_s"])
    assert (figures["pick_retries"], figures["hold_retries"]) == (1, 0)


def test_corner_with_moved_code_reads_both_causes(tmp_path, monkeypatch):
    # 1.5 dB high through ten units beside the input: code 7 if the error
    # scales the gain, code 5 if it is capacitance beside the branch
    bench = FakeBench(monkeypatch, step_db(1.474, 10), step_db(1.3, 10))
    figures = trim.procedure(tmp_path, HEADER_COLD, "cells.spice", 3.0, 1.2)
    assert bench.rounds == [["pick", "hold_15"], ["verify", "verify_near", "hold_5", "hold_7"]]
    assert (figures["first_code"], figures["beside_code"], figures["code"]) == (7, 5, 5)
    assert figures["verify_db"] == pytest.approx(step_db(1.474, 10)(5))
    assert figures["gain_db"] == pytest.approx(step_db(1.3, 10)(5))
    assert figures["runs"] == 6 and figures["rounds"] == 2
    assert figures["cpu_s"] == pytest.approx(sum(100.0 + k for k in range(1, 7)))


def test_trim_point_with_moved_code(tmp_path, monkeypatch):
    bench = FakeBench(monkeypatch, step_db(1.474, 10), step_db(1.474, 10))
    figures = trim.procedure(tmp_path, HEADER_TT, "cells.spice", 3.3, 1.2)
    assert bench.rounds == [["pick"], ["verify", "verify_near"]]
    assert figures["gain_db"] == pytest.approx(step_db(1.474, 10)(5), abs=1e-9)
    assert abs(figures["gain_db"]) < 0.05
    assert figures["hold_cpu_s"] > 0 and figures["verify_cpu_s"] > 0 and figures["runs"] == 3


def test_trim_point_with_code_kept_after_verify(tmp_path, monkeypatch):
    # A gain error that scales the whole gain: the code read on the other
    # cause's assumption is picked from the two readings as well.
    bench = FakeBench(monkeypatch, step_db(1.0), step_db(1.0))
    figures = trim.procedure(tmp_path, HEADER_TT, "cells.spice", 3.3, 1.2)
    assert bench.rounds == [["pick"], ["verify", "verify_near"]]
    assert (figures["first_code"], figures["beside_code"]) == (9, 8)
    assert figures["code"] == 9 and figures["runs"] == 3 and figures["rounds"] == 2


def test_pick_when_the_causes_disagree_by_a_code_outside_the_readings(tmp_path, monkeypatch):
    # Readings that place the code at neither of the two tried codes need a
    # third round at the trim point.
    bench = FakeBench(monkeypatch, step_db(1.474, 10), step_db(1.474, 10))
    monkeypatch.setattr(trim, "repick", lambda pick_db, first, verify_db: 6)
    figures = trim.procedure(tmp_path, HEADER_TT, "cells.spice", 3.3, 1.2)
    assert bench.rounds == [["pick"], ["verify", "verify_near"], ["hold_6"]]
    assert figures["code"] == 6 and figures["rounds"] == 3 and figures["runs"] == 4


@pytest.mark.parametrize("gain_db,code", [(0.0, 15), (1.4517, 5), (1.912, 2), (-1.912, 26), (12.0, 0), (-12.0, 31)])
def test_pick_beside(gain_db, code):
    # 15 - (C0 + 15)(10^(g/20) - 1) with C0 = 39.47: +1.912 dB gives 1.59
    assert trim.pick_beside(gain_db) == code


def test_pick_beside_and_pick_agree_on_small_errors():
    for gain_db in np.linspace(-0.3, 0.3, 13):
        assert abs(trim.pick_beside(gain_db) - trim.pick(gain_db)) <= 1


def test_shifted_case_figures(tmp_path, monkeypatch):
    (tmp_path / "cells.spice").write_text(CELLS)
    FakeBench(monkeypatch, step_db(1.474, 10), step_db(1.474, 10))
    figures = trim.shifted_figures(tmp_path, HEADER_TT, str(tmp_path / "cells.spice"), 3.3, 1.2)
    assert figures["shift_code"] == 5 and figures["shift_code_drop"] == 10
    assert figures["shift_pick_db"] == pytest.approx(1.474)
    assert figures["shift_runs"] == 3 and figures["shift_rounds"] == 2
    assert {"shift_cpu_s", "shift_pick_retries", "shift_verify_retries", "shift_hold_retries"} <= set(figures)
    assert (tmp_path / "shifted" / "cells_shifted.spice").exists()


class FakeShiftedBench(FakeBench):
    """Runs on the shifted copy of the cells read the shifted table."""

    def __init__(self, monkeypatch, point_db, shifted_db):
        super().__init__(monkeypatch, point_db, point_db)
        self.shifted_db = shifted_db

    def run(self, folder, name, make_deck):
        deck = make_deck(("5n", ""))
        code = int(re.search(r"code=(\d+)", deck).group(1))
        self.calls.append(name)
        return (("shifted" if "cells_shifted" in deck else "point", code), 100.0, 0)

    def gain(self, path, vdd):
        where, code = path
        return (self.shifted_db if where == "shifted" else self.point_db)(code)


def test_trim_at_tt_runs_the_shifted_case_beside_its_pick(tmp_path, monkeypatch):
    (tmp_path / "cells.spice").write_text(CELLS)
    bench = FakeShiftedBench(monkeypatch, step_db(0.01), step_db(1.474, 10))
    figures = trim.trim_figures(tmp_path, HEADER_TT, str(tmp_path / "cells.spice"), 3.3, 1.2, shifted=True)
    assert figures["code"] == 15 and figures["gain_db"] == pytest.approx(0.01) and figures["runs"] == 1
    assert figures["shift_code"] == 5 and figures["shift_runs"] == 3
    assert sorted(bench.calls) == ["pick", "pick", "verify", "verify_near"]


def test_trim_without_shifted_case_prints_no_shift_figure(tmp_path, monkeypatch):
    FakeShiftedBench(monkeypatch, step_db(0.01), step_db(1.474, 10))
    figures = trim.trim_figures(tmp_path, HEADER_TT, "cells.spice", 3.3, 1.2)
    assert not any(name.startswith("shift_") for name in figures)


@pytest.mark.parametrize("corner, seed, shifted", [("tt", "", True), ("tt", "2", False), ("ss_cold", "", False)])
def test_shifted_case_only_at_tt_without_mismatch(tmp_path, monkeypatch, corner, seed, shifted):
    seen = []
    monkeypatch.setattr(trim, "trim_figures", lambda *args: seen.append(args[-1]) or {"code": 15})
    (tmp_path / "header.spice").write_text(HEADER_TT)
    for name, value in {"DIR": tmp_path, "HEADER": tmp_path / "header.spice", "NETLIST": tmp_path / "cells.spice",
                        "VDD": "3.3", "CORNER": corner, "SEED": seed}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    assert trim.main([]) == 0
    assert seen == [shifted]


def test_unknown_case_is_refused():
    assert trim.main(["widened"]) == 2
