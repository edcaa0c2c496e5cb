# ============================================================================
# test_model.py: capacitor reader, model equations and run checks
# ============================================================================
import math
import re
from pathlib import Path

import numpy as np
import pytest

from parlad import design as dsg
from parlad import model
from parlad import netlist as net
from parlad import spice

CASES = Path(__file__).parent / "cases"
SMALL_SOURCES = {"v1p": ("v1", "p"), "v1n": ("v1", "n"), "i2p": ("i2", "p"), "i2n": ("i2", "n")}
IMPULSE_PERIODS = 2000


# ---------------------------------------------------------------- helpers
def reference_integrators(capacitors, code=dsg.TRIM_NOMINAL):
    """parlad.design's integrators with the model's counts."""
    out = []
    for entry in dsg.design().counts:
        name = entry["name"].lower()
        integ = dsg.Integrator(entry["name"], capacitors[f"{name}_feedback"])
        for br in entry["branches"]:
            if br["trim"]:
                prefix = f"{name}_{br['kind']}_in"
                value = capacitors["trim_lsb"] * (capacitors[f"{prefix}_c0"] + sum(
                    capacitors[f"{prefix}_bit{b}"] for b in range(dsg.TRIM_BITS) if code >> b & 1))
            else:
                value = capacitors[f"{name}_{br['kind']}_{br['source']}"]
            integ.branches.append(dsg.Branch(br["source"], abs(value), br["kind"], int(np.sign(value))))
        out.append(integ)
    return out


def model_band(executable, folder, capacitors):
    """f0 (Hz) and 200 kHz gain (dB) of the model from its impulse response."""
    stimulus = np.zeros(IMPULSE_PERIODS)
    stimulus[0] = 1.0
    params = model.params_text(capacitors, model.ideal_otas())
    response = model.run_model(folder, executable, params, stimulus)
    freqs = np.linspace(100e3, 400e3, 30001)
    zinv = np.exp(-2j * math.pi * np.outer(freqs, np.arange(IMPULSE_PERIODS)) / dsg.FS)
    gain = zinv @ response
    band = dsg.band_figures(freqs, gain)
    at_200k = abs(gain[np.argmin(abs(freqs - 200e3))])
    return band["f0"], 20 * math.log10(at_200k)


@pytest.fixture(scope="module")
def executable(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("model"))


@pytest.fixture(scope="module")
def ideal_counts():
    return model.counts(model.read_branches(), whole=True)


# ---------------------------------------------------------------- capacitor counts
def test_counts_of_small_netlist():
    text = (CASES / "model_int_small.spice").read_text()
    branches = {b.name: b for b in model.integrator_branches(text, "INT4", SMALL_SOURCES)}
    assert sorted(branches) == ["int4_delayed_v1", "int4_feedback", "int4_unswitched_i2"]
    assert branches["int4_feedback"].kind == "feedback"
    assert model.branch_units(branches["int4_feedback"]) == pytest.approx(3.0, abs=0.01)
    assert model.branch_units(branches["int4_delayed_v1"]) == pytest.approx(7.0, abs=0.01)
    # crossed unswitched branch: the natural sign is negative, so this one is positive
    assert model.branch_units(branches["int4_unswitched_i2"]) == pytest.approx(2.0, abs=0.01)


def test_counts_of_filter_match_design():
    capacitors = model.counts(model.read_branches(), whole=True)
    for entry in dsg.design().counts:
        name = entry["name"].lower()
        assert capacitors[f"{name}_feedback"] == entry["feedback"]
        for br in entry["branches"]:
            if not br["trim"]:
                assert capacitors[f"{name}_{br['kind']}_{br['source']}"] == br["sign"] * br["units"]
    assert capacitors["int1_direct_in_c0"] == pytest.approx(dsg.TRIM_C0)
    assert [capacitors[f"int1_delayed_in_bit{b}"] for b in range(5)] == pytest.approx([1, 2, 4, 8, 16])


# ---------------------------------------------------------------- cap_cmim lines
@pytest.mark.parametrize("line", ["XC1 a b cap_cmim w=4u l=9u", "XC1 a b cap_cmim l=9u w=4u",
                                  "XC1 a b cap_cmim l = 9u  w=4e-6   $ reason", "xc1 A B CAP_CMIM L=9U W=4U"])
def test_cap_line_any_order(line):
    assert model.cap_line(line)[1:] == ("a", "b", pytest.approx(4.0), pytest.approx(9.0))


@pytest.mark.parametrize("line", [
    "XC1 a b cap_cmim w=4u l=4u m=2",
    "XC1 a b cap_cmim m=2 w=4u l=4u",
    "XC1 a b cap_cmim w={unit_w} l={unit_w}",
    "XC1 a b cap_cmim w=4u l=4u mm_ok=0",
    "XC1 a b cap_cmim w=4u",
    "XC1 a b cap_cmim w=4u w=4u l=4u",
    "XC1 a b cap_cmim w=4um l=4u",
    "XC1 a b c cap_cmim w=4u l=4u",
    "XC1 a b cap_cmim 4u 4u",
])
def test_cap_line_not_read_whole_fails(line):
    with pytest.raises(model.ModelError):
        model.cap_line(line)


@pytest.mark.parametrize("line", ["* cap_cmim of that many units", "XS1 a b p1 p1b vdd vss tgate wn=1u wp=2u", ""])
def test_other_lines_are_no_capacitors(line):
    assert model.cap_line(line) is None


def small_branches(text):
    return {b.name: b for b in model.integrator_branches(text, "INT4", SMALL_SOURCES)}


def test_reordered_line_reads_the_same_count():
    text = (CASES / "model_int_small.spice").read_text()
    reordered = text.replace("XCFP_002 sumn outp cap_cmim w=5.72u l=5.72u", "XCFP_002 sumn outp cap_cmim l=5.72u w=5.72u")
    assert reordered != text
    assert model.branch_units(small_branches(reordered)["int4_feedback"]) == pytest.approx(3.0, abs=0.01)


def test_multiplied_line_fails():
    text = (CASES / "model_int_small.spice").read_text()
    doubled = text.replace("XC1P   rdelp l1p cap_cmim w=15.22u l=15.22u", "XC1P   rdelp l1p cap_cmim w=15.22u l=15.22u m=2")
    assert doubled != text
    with pytest.raises(model.ModelError):
        small_branches(doubled)


def test_trim_array_sides_resolved_from_its_instance():
    # trimcap.spice writes w={unit_w}; typing out the instance resolves it from unit_w=2.11u
    flat = net.flatten("XT2P l2p rdirp code0 code1 code2 code3 code4 vcmi vdd vss trimcap unit_w=2.11u\n")
    caps = [found for line in flat.splitlines() if (found := model.cap_line(line))]
    assert len(caps) == dsg.TRIM_C0 + 2 ** dsg.TRIM_BITS - 1
    assert {(round(w, 6), round(l, 6)) for *_, w, l in caps} == {(2.11, 2.11)}


def test_unresolved_side_in_an_integrator_fails():
    text = (CASES / "model_int_small.spice").read_text()
    broken = text.replace("XC2P   sumn i2n cap_cmim w=8.11u l=8.11u", "XC2P   sumn i2n cap_cmim w={unit_w} l={unit_w}")
    with pytest.raises(model.ModelError):
        small_branches(broken)


# ---------------------------------------------------------------- the kit's draw
def small_caps(text):
    """(integrator, path, nets, w, l) of the small netlist as the draw run would name them."""
    return [("INT4", f"xdut.xi4.{c.lower()}", frozenset((a, b)), w, l)
            for line in text.splitlines() if (found := model.cap_line(line)) for c, a, b, w, l in [found]]


def test_drawn_values_reach_their_branch():
    text = (CASES / "model_int_small.spice").read_text()
    caps = small_caps(text)
    draws = {path: (1.0, w, l) for _, path, _, w, l in caps}
    draws["xdut.xi4.xcfp_001"] = (1.03, 5.72, 5.72)
    draws["xdut.xi4.xc1n"] = (0.99, 15.22, 15.22)
    branches = small_branches(text)
    errors = model.kit_errors(list(branches.values()), caps, draws)
    # three units a half, one of them 3% large: the differential count is 3.015
    assert model.branch_units(branches["int4_feedback"], errors=errors) == pytest.approx(3.015, rel=1e-3)
    assert model.branch_units(branches["int4_delayed_v1"], errors=errors) == pytest.approx(7.0 * 0.995, rel=1e-3)
    assert model.largest_error_pct(errors) == pytest.approx(3.0)


def test_missing_or_extra_drawn_unit_fails():
    text = (CASES / "model_int_small.spice").read_text()
    branches = list(small_branches(text).values())
    caps = small_caps(text)
    draws = {path: (1.0, w, l) for _, path, _, w, l in caps}
    with pytest.raises(model.ModelError):
        model.kit_errors(branches, [c for c in caps if c[1] != "xdut.xi4.xcfn_002"], draws)
    extra = caps + [("INT4", "xdut.xi4.x99", frozenset(("sumn", "outp")), 5.72, 5.72)]
    with pytest.raises(model.ModelError):
        model.kit_errors(branches, extra, dict(draws, **{"xdut.xi4.x99": (1.0, 5.72, 5.72)}))
    with pytest.raises(model.ModelError):
        model.kit_errors(branches, caps, dict(draws, **{"xdut.xi4.xc2p": (1.0, 8.0, 8.0)}))


@pytest.mark.parametrize("first,second,largest", [(0.005, -0.01, 1.0), (-0.01, 0.005, 1.0), (0.012, -0.01, 1.2)])
def test_largest_error_both_orders(first, second, largest):
    errors = {("a", "P"): np.array([first]), ("a", "N"): np.array([second])}
    assert model.largest_error_pct(errors) == pytest.approx(largest)


DRAW_LOG = """Circuit: * draws
@c.xdut.xi1.x0.c1[scale] = 9.995864e-01
@c.xdut.xi1.x0.c1[w] = 2.110000e+00
@c.xdut.xi1.x0.c1[l] = 2.110000e+00
@c.xdut.xi1.xt2p_xc16_01.c1[scale] = 1.002174e+00
@c.xdut.xi1.xt2p_xc16_01.c1[w] = 2.110000e+00
@c.xdut.xi1.xt2p_xc16_01.c1[l] = 2.110000e+00
"""
DRAW_PATHS = ["xdut.xi1.x0", "xdut.xi1.xt2p_xc16_01"]


def test_draw_log_reads():
    draws = model.read_draws(DRAW_LOG, DRAW_PATHS)
    assert draws["xdut.xi1.x0"] == pytest.approx((0.9995864, 2.11, 2.11))
    assert draws["xdut.xi1.xt2p_xc16_01"][0] == pytest.approx(1.002174)


@pytest.mark.parametrize("log", [
    DRAW_LOG.replace("@c.xdut.xi1.x0.c1[scale] = 9.995864e-01\n", ""),
    DRAW_LOG.replace("9.995864e-01", "nan"),
    DRAW_LOG.replace("9.995864e-01", "0.0"),
    DRAW_LOG.replace("9.995864e-01", "9.99x"),
    DRAW_LOG + "@c.xdut.xi1.x0.c1[w] = 2.110000e+00\n",
    "",
])
def test_garbled_draw_log_fails(log):
    with pytest.raises(model.ModelError):
        model.read_draws(log, DRAW_PATHS)


def test_draw_deck_keeps_the_circuit_only():
    deck = "\n".join(["Title", ".include cells.spice", "XDUT a b parlad", ".param amp=20m",
                      ".tran 2n 23.6u 0 5n uic", ".meas tran x avg v(a)", "+ from=1u to=2u", ".control", "run",
                      "wrdata out.txt v(a)", ".endc", ".end"])
    lines = model.draw_deck(deck, ["xdut.xi1.x0"]).splitlines()
    assert lines[:4] == ["Title", ".include cells.spice", "XDUT a b parlad", ".param amp=20m"]
    assert "print @c.xdut.xi1.x0.c1[scale] @c.xdut.xi1.x0.c1[w] @c.xdut.xi1.x0.c1[l]" in lines
    for gone in (".tran", ".meas", "+ from", "run", "wrdata"):
        assert not any(line.startswith(gone) for line in lines)
    assert lines[-3:] == ["quit", ".endc", ".end"]


def test_draw_run_reads_the_kits_own_draw(tmp_path):
    # two units of a sample header: each has its own draw, and the kit's
    # capacitance after an operating point is the drawn scale times the model's value
    header = f".lib {spice.MODELS}/cornerCAP.lib cap_typ_mismatch\n.option seed=3\n"
    circuit = [header, "XC1 a 0 cap_cmim w=5.72u l=5.72u", "XC2 b 0 cap_cmim l=20.76u w=20.76u",
               "V1 a 0 1", "V2 b 0 1"]
    paths = ["xc1", "xc2"]
    log = spice.run_in(tmp_path / "draw", model.draw_deck("\n".join(["draws"] + circuit), paths))
    draws = model.read_draws(log, paths)
    again = model.read_draws(spice.run_in(tmp_path / "again", model.draw_deck("\n".join(["draws"] + circuit),
                                                                                  paths)), paths)
    assert draws == again
    assert draws["xc1"][0] != draws["xc2"][0]
    for path, (scale, w, l) in draws.items():
        # sigma is 1% over the side in um
        assert 0 < abs(scale - 1) < 5 * 0.01 / w
    control = [".control", "op", "print @c.xc1.c1[capacitance] @c.xc2.c1[capacitance]", ".endc", ".end"]
    log = spice.run_in(tmp_path / "op", "\n".join(["capacitance"] + circuit + control) + "\n")
    for path, (scale, w, l) in draws.items():
        found = re.search(rf"@c\.{path}\.c1\[capacitance\]\s*=\s*(\S+)", log)
        assert float(found.group(1)) == pytest.approx(scale * model.Cell(w, l).value(model.CAP_AREA_TYPICAL),
                                                      rel=1e-5)


# ---------------------------------------------------------------- the model's equations
def test_ideal_model_against_design(executable, ideal_counts, tmp_path):
    expected = dsg.figures(reference_integrators(ideal_counts))
    f0, gain_db = model_band(executable, tmp_path, ideal_counts)
    assert f0 == pytest.approx(expected["f0_hz"], rel=1e-3)
    assert gain_db == pytest.approx(expected["gain_db"], abs=0.02)
    assert f0 == pytest.approx(200e3, rel=2e-3)


def test_one_unit_moves_f0_the_right_way(executable, ideal_counts, tmp_path):
    base, _ = model_band(executable, tmp_path / "base", ideal_counts)
    more = dict(ideal_counts, int4_delayed_v1=ideal_counts["int4_delayed_v1"] + 1)
    moved, _ = model_band(executable, tmp_path / "more", more)
    # one unit in 49 raises the resonator's coefficient by 2%, so f0 by about 0.5%
    assert 0.3e-2 < moved / base - 1 < 0.7e-2


def test_unknown_or_missing_parameter_fails(executable, ideal_counts, tmp_path):
    params = model.params_text(ideal_counts, model.ideal_otas())
    with pytest.raises(model.ModelError):
        model.run_model(tmp_path / "extra", executable, params + "int6_gain 1e4\n", [0.0] * 4)
    lacking = "\n".join(line for line in params.splitlines() if not line.startswith("int3_gbw"))
    with pytest.raises(model.ModelError):
        model.run_model(tmp_path / "lacking", executable, lacking + "\n", [0.0] * 4)


# ---------------------------------------------------------------- block log
GOOD_LOG = "\n".join(f"int{k}_offset = 1e-3\nint{k}_swing = 1.4\nint{k}_gain_db = 100\nint{k}_gbw = 4e7"
                     for k in range(1, 6)) + "\n"


def test_block_log_reads():
    figures = model.read_block_log(GOOD_LOG)
    assert figures["INT3"]["gain"] == pytest.approx(1e5)
    assert figures["INT5"]["gbw"] == pytest.approx(4e7)
    assert figures["INT1"]["offset"] == pytest.approx(1e-3)


@pytest.mark.parametrize("log", [
    GOOD_LOG.replace("int3_gbw = 4e7", "int3_gbw = -1"),
    GOOD_LOG.replace("int2_offset = 1e-3\n", ""),
    GOOD_LOG.replace("int4_gain_db = 100", "int4_gain_db = nan"),
    GOOD_LOG.replace("int5_swing = 1.4", "int5_swing = 1.4x"),
    "",
])
def test_garbled_block_log_fails(log):
    with pytest.raises(model.ModelError):
        model.read_block_log(log)


# ---------------------------------------------------------------- Icarus output
def test_missing_or_garbled_output_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_output(tmp_path / "vout.txt", 3)
    short = tmp_path / "short.txt"
    short.write_text("0 1.0\n1 2.0\n")
    with pytest.raises(model.ModelError):
        model.read_output(short, 3)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1.0\n1 x\n2 3.0\ndone 3\n")
    with pytest.raises(model.ModelError):
        model.read_output(garbled, 3)
    good = tmp_path / "good.txt"
    good.write_text("0 1.0\n1 2.0\n2 3.0\ndone 3\n")
    assert list(model.read_output(good, 3)) == [1.0, 2.0, 3.0]


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model.shutil, "which", lambda name: None)
    with pytest.raises(model.ModelError):
        model.compile_model(tmp_path)
