# ============================================================================
# test_noise.py: kT/C sum, OTA injections, capacitor values
# ============================================================================
import math

import numpy as np
import pytest

from parlad import design as dsg
from parlad import measure as ms
from parlad import noise
from parlad import sizing

KT = 1.380649e-23 * 358.15
SWITCHED = {"INT1": 2e-12, "INT3": 0.5e-12}
GAINS = {"INT1": 3.0e8, "INT3": 1.2e9}


# ---------------------------------------------------------------- kT/C
def test_ktc_known_answer():
    # 4 kT (2 pF x 3e8 + 0.5 pF x 1.2e9) = 4 kT x 1.2e-3
    assert noise.ktc_square(KT, SWITCHED, GAINS) == pytest.approx(4 * KT * 1.2e-3, rel=1e-12)


@pytest.mark.parametrize("name", ["INT1", "INT3"])
def test_ktc_doubles_with_capacitance_and_gain(name):
    base = noise.ktc_square(KT, SWITCHED, GAINS)
    own = 2 * KT * SWITCHED[name] * GAINS[name] * 2
    caps = dict(SWITCHED, **{name: 2 * SWITCHED[name]})
    gains = dict(GAINS, **{name: 2 * GAINS[name]})
    assert noise.ktc_square(KT, caps, GAINS) == pytest.approx(base + own, rel=1e-12)
    assert noise.ktc_square(KT, SWITCHED, gains) == pytest.approx(base + own, rel=1e-12)


def test_ktc_doubles_with_kt_and_scale():
    base = noise.ktc_square(KT, SWITCHED, GAINS)
    assert noise.ktc_square(2 * KT, SWITCHED, GAINS) == pytest.approx(2 * base, rel=1e-12)
    assert noise.ktc_square(KT, SWITCHED, GAINS, scale=2.0) == pytest.approx(2 * base, rel=1e-12)


@pytest.mark.parametrize("caps,kt", [({"INT1": -2e-12, "INT3": 0.5e-12}, KT),
                                     ({"INT1": float("nan"), "INT3": 0.5e-12}, KT),
                                     (SWITCHED, -KT)])
def test_ktc_rejects_bad_input(caps, kt):
    with pytest.raises(ms.MeasurementError):
        noise.ktc_square(kt, caps, GAINS)


# ---------------------------------------------------------------- island charge
def test_island_charge_known_answer():
    # 0.4 x 1 pF leaving, 0.6 x 0.5 pF of damping with the opposite sign
    assert noise.island_charge(0.4, 1e-12, 0.5e-12) == pytest.approx(0.1e-12, rel=1e-12)
    assert noise.island_charge(0.4, 1e-12, 1e-12) == pytest.approx(-0.2e-12, rel=1e-12)
    assert noise.island_charge(0.4, 2e-12, 0.5e-12) == pytest.approx(0.5e-12, rel=1e-12)
    assert noise.island_charge(1.0, 1e-12, 0.5e-12) == pytest.approx(1e-12, rel=1e-12)


@pytest.mark.parametrize("beta,leaving,damping", [(0.0, 1e-12, 0.0), (1.2, 1e-12, 0.0),
                                                  (float("nan"), 1e-12, 0.0), (0.5, -1e-12, 0.0),
                                                  (0.5, 1e-12, float("nan"))])
def test_island_charge_rejects_bad_input(beta, leaving, damping):
    with pytest.raises(ms.MeasurementError):
        noise.island_charge(beta, leaving, damping)


def test_phase_caps_by_branch_kind():
    integ = dsg.Integrator("INT1", 1.0, [dsg.Branch("v1", 0.5, "damping", -1), dsg.Branch("in", 0.25, "direct", +1),
                                         dsg.Branch("in", 0.125, "delayed", +1), dsg.Branch("i1", 2.0, "direct", -1),
                                         dsg.Branch("vx", 4.0, "unswitched", +1)])
    assert noise.phase_caps(integ, "p1") == (2.25, 0.5)
    assert noise.phase_caps(integ, "p2") == (0.125, 0.0)


# ---------------------------------------------------------------- one injection through the filter
def one_integrator(feedback, damping):
    return np.array([[feedback + damping]]), np.array([[-feedback]])


def two_integrators(feedback_a, damping_a, reader, feedback_b, damping_b):
    """A, damped, read directly by B, damped, whose output is the filter's."""
    a0 = np.array([[feedback_a + damping_a, 0.0], [-reader, feedback_b + damping_b]])
    a1 = np.array([[-feedback_a, 0.0], [0.0, -feedback_b]])
    return a0, a1


def two_integrators_variance(feedback_a, damping_a, island, reader, feedback_b, damping_b):
    """Sum of h^2 for h = g (1 + k u / (1 - a u)) / (1 - b u), u = 1/z, by partial fractions."""
    a, k = feedback_a / (feedback_a + damping_a), island / (feedback_a + damping_a)
    b, g = feedback_b / (feedback_b + damping_b), reader / (feedback_b + damping_b)
    first, second = k / (a - b), (b + k - a) / (b - a)
    return g ** 2 * (first ** 2 / (1 - a ** 2) + 2 * first * second / (1 - a * b) + second ** 2 / (1 - b ** 2))


def test_one_integrator_known_answer():
    # h = 1, then k a^(n-1) with a = 1/2 and k = 0.25: 1 + k^2 / (1 - a^2)
    a0, a1 = one_integrator(1.0, 1.0)
    assert noise.injection_gain(a0, a1, 0, 0.5, 0, direct=1.0) == pytest.approx(1 + 0.0625 / 0.75, rel=1e-9)
    assert noise.injection_gain(a0, a1, 0, 0.5, 0) == pytest.approx(0.0625 / 0.75, rel=1e-9)
    # the island of twice the charge gives four times its share
    assert noise.injection_gain(a0, a1, 0, 1.0, 0) == pytest.approx(4 * 0.0625 / 0.75, rel=1e-9)


def test_two_integrators_known_answer():
    a0, a1 = two_integrators(3.0, 1.0, 1.0, 1.0, 1.0)
    expected = two_integrators_variance(3.0, 1.0, 0.5, 1.0, 1.0, 1.0)
    assert expected == pytest.approx(0.4261905, rel=1e-6)
    assert noise.injection_gain(a0, a1, 0, 0.5, 1) == pytest.approx(expected, rel=1e-9)


def test_two_integrators_catch_swapped_sign_and_factor_two():
    a0, a1 = two_integrators(3.0, 1.0, 1.0, 1.0, 1.0)
    gain = noise.injection_gain(a0, a1, 0, 0.5, 1)
    # the island adds to the read sample with its sign, so a swapped sign moves the result by a third
    swapped = noise.injection_gain(a0, a1, 0, -0.5, 1)
    assert swapped == pytest.approx(two_integrators_variance(3.0, 1.0, -0.5, 1.0, 1.0, 1.0), rel=1e-9)
    assert abs(swapped / gain - 1) > 0.3
    doubled = two_integrators(3.0, 2.0, 1.0, 1.0, 1.0)
    twice = noise.injection_gain(*doubled, 0, 0.5, 1)
    assert twice == pytest.approx(two_integrators_variance(3.0, 2.0, 0.5, 1.0, 1.0, 1.0), rel=1e-9)
    assert abs(twice / gain - 1) > 0.05
    # twice the reading capacitor doubles every path into B
    read_twice = noise.injection_gain(*two_integrators(3.0, 1.0, 2.0, 1.0, 1.0), 0, 0.5, 1)
    assert read_twice == pytest.approx(4 * gain, rel=1e-9)
    # without the read the island alone is left
    alone = noise.injection_gain(a0, a1, 0, 0.5, 1, read=False)
    assert alone < gain


def test_injection_rejects_bad_input():
    a0, a1 = one_integrator(1.0, 1.0)
    with pytest.raises(ms.MeasurementError):
        noise.injection_gain(a0, a1, 0, float("nan"), 0)
    with pytest.raises(ms.MeasurementError):
        noise.injection_gain(np.array([[float("inf")]]), a1, 0, 0.5, 0)
    with pytest.raises(ms.MeasurementError):
        noise.ota_square(float("nan"), 1.0)
    with pytest.raises(ms.MeasurementError):
        noise.ota_square(1e-6, -1.0)


def test_noise_sum_to_dynamic_range():
    # 175 uV of kT/C and 90 uV of OTA noise: 196.8 uV and 69.17 dB for 1.6 Vpp
    total = ms.noise_total({"ktc": 175e-6, "ota": 90e-6})
    assert total == pytest.approx(math.hypot(175e-6, 90e-6), rel=1e-12)
    assert ms.dynamic_range_db(0.8, total) == pytest.approx(69.17, abs=0.01)


# ---------------------------------------------------------------- capacitor value
def test_cap_value_known_answer():
    # 10 um x 10 um: 150 fF of area and 40 um of edge at 40 aF/um
    assert sizing.cap_value(10, 10) == pytest.approx(151.6e-15, rel=1e-9)


def test_cap_value_factor_two():
    unit = sizing.cap_value(5, 5)
    assert sizing.cap_value(10, 5) == pytest.approx(2 * unit - 2 * sizing.CAP_EDGE * 5, rel=1e-9)
    assert sizing.cap_value(10, 10) / sizing.cap_value(5, 5) == pytest.approx(4.0, rel=0.02)
    assert sizing.cap_value(10, 5) == pytest.approx(sizing.cap_value(5, 10), rel=1e-12)


# ---------------------------------------------------------------- capacitor corner of the header
@pytest.mark.parametrize("corner", ["typ", "wcs", "bcs"])
def test_cap_corner_read_from_header(corner):
    header = f".lib /kit/models/cornerMOShv.lib mos_tt\n.lib /kit/models/cornerCAP.lib cap_{corner}\n.temp 85\n"
    assert noise.cap_corner(header) == corner


def test_header_without_cap_corner_fails():
    with pytest.raises(ValueError):
        noise.cap_corner(".lib /kit/models/cornerMOShv.lib mos_tt\n.temp 85\n")
