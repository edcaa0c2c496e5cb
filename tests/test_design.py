# ============================================================================
# test_design.py: ladder, integrator equations, rounding and trim
# ============================================================================
import copy

import numpy as np
import pytest

from parlad import design as dsg


@pytest.fixture(scope="module")
def built():
    return dsg.design()


def test_ladder_elements():
    e = dsg.ladder()
    assert e["C1"] == pytest.approx(17.556, abs=2e-3)
    assert e["L2"] == pytest.approx(17.556, abs=2e-3)
    assert e["L1"] == pytest.approx(0.5673, abs=2e-4)
    assert e["C2"] == pytest.approx(0.5673, abs=2e-4)


def test_compensated_equations_equal_bilinear_ladder():
    c = dsg.compensated_check()
    assert abs(c["gain_200k_error_db"]) < 0.01
    assert abs(c["low_edge_error"]) < 1e-3
    assert abs(c["high_edge_error"]) < 1e-3


def test_missing_c2_branch_is_caught():
    elements = dsg.ladder()
    broken = dsg.equations(elements, compensate_load=True)
    broken[0].branches = [b for b in broken[0].branches if not (b.source == "vx")]
    freqs = np.linspace(150e3, 260e3, 11001)
    sc = dsg.responses(broken, freqs)[:, dsg.NODES.index("vo")]
    band = dsg.band_figures(freqs, sc)
    assert band["bandwidth"] < 0.6 * 50.8e3


def test_poles_inside_but_one(built):
    radii = sorted(built.poles)
    assert radii[0] == pytest.approx(0.014, abs=0.002)
    assert all(r < 0.98 for r in radii)


def test_ideal_centre(built):
    assert built.ideal["f0_hz"] == pytest.approx(200e3, rel=1e-3)
    assert built.ideal["gain_db"] == pytest.approx(0.0, abs=0.01)


def test_rounded_counts_hold_response(built):
    assert abs(built.rounded["gain_db"] - built.ideal["gain_db"]) < 0.1
    assert abs(built.rounded["f0_hz"] / built.ideal["f0_hz"] - 1) < 1e-3


def test_spreads_printed_and_near_plan(built):
    assert built.spreads["INT1"] == pytest.approx(24, rel=0.15)
    assert built.spreads["INT2"] == pytest.approx(240, rel=0.15)
    text = dsg.report(built)
    assert "spread" in text and "INT2" in text


def test_doubled_ratio_is_seen(built):
    doubled = copy.deepcopy(built.integrators)
    for br in doubled[0].branches:
        if br.source == "in":
            br.value *= 2
    assert dsg.figures(doubled)["gain_db"] == pytest.approx(built.rounded["gain_db"] + 6.02, abs=0.05)


def test_swapped_sign_is_seen(built):
    swapped = copy.deepcopy(built.integrators)
    swapped[3].branches[0].sign *= -1
    radii = np.abs(dsg.poles(swapped))
    centre_moved = True
    try:
        centre_moved = abs(dsg.figures(swapped)["f0_hz"] / 200e3 - 1) > 0.02
    except Exception:
        pass
    assert centre_moved or radii.max() >= 1.0


def test_trim_array_arithmetic():
    f = dsg.trim_array_figures()
    assert f["span_low_db"] == pytest.approx(-2.89, abs=0.01)
    assert f["span_high_db"] == pytest.approx(2.29, abs=0.01)
    assert f["step_max_db"] == pytest.approx(0.226, abs=0.002)
    assert dsg.trim_array_ok(38, 15)


def test_trim_array_rejects_plan_faults():
    assert not dsg.trim_array_ok(34, 15)
    assert dsg.trim_array_figures(34, 15)["step_max_db"] == pytest.approx(0.252, abs=0.002)
    assert not dsg.trim_array_ok(42, 16)
    assert dsg.trim_array_figures(42, 16)["span_high_db"] == pytest.approx(1.998, abs=0.002)


def test_trim_code_range():
    with pytest.raises(ValueError):
        dsg.trim_gain_db(32)


def test_ktc_within_budget(built):
    assert built.ktc_v <= dsg.KTC_BUDGET_V * 1.001
    assert 140e-12 < built.capacitance < 170e-12
