# ============================================================================
# test_model.py: capacitor reader, model equations and run checks
# ============================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from parlad import design as dsg
from parlad import model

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


def test_mismatch_is_seeded_and_small():
    branches = model.read_branches()
    first, again, other = (model.counts(branches, seed=s) for s in (4, 4, 5))
    assert first == again
    assert first["int1_feedback"] != other["int1_feedback"]
    assert first["int1_feedback"] == pytest.approx(183, rel=2e-3)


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
