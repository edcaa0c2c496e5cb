# ============================================================================
# test_noise.py: kT/C and OTA noise sums, capacitor values
# ============================================================================
import math

import pytest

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


# ---------------------------------------------------------------- OTA share
def test_ota_share_known_answer():
    # (1 pF x 0.4 x 100 uV)^2 x 1e9 + (0.5 pF x 100 uV)^2 x 2e9 + (100 uV)^2
    share = noise.ota_share(100e-6, 0.4, 1e-12, 1e9, [(0.5e-12, 2e9)], direct=True)
    expected = (1e-12 * 0.4 * 100e-6) ** 2 * 1e9 + (0.5e-12 * 100e-6) ** 2 * 2e9 + 100e-6 ** 2
    assert share == pytest.approx(expected, rel=1e-12)


def test_ota_share_factor_two():
    base = noise.ota_share(100e-6, 0.4, 1e-12, 1e9)
    assert noise.ota_share(200e-6, 0.4, 1e-12, 1e9) == pytest.approx(4 * base, rel=1e-12)
    assert noise.ota_share(100e-6, 0.4, 2e-12, 1e9) == pytest.approx(4 * base, rel=1e-12)
    assert noise.ota_share(100e-6, 0.4, 1e-12, 2e9) == pytest.approx(2 * base, rel=1e-12)
    assert noise.ota_share(100e-6, 0.4, 1e-12, 1e9, scale=2.0) == pytest.approx(4 * base, rel=1e-12)


def test_ota_share_adds_samplers_and_direct_path():
    base = noise.ota_share(100e-6, 0.4, 1e-12, 1e9)
    sampled = noise.ota_share(100e-6, 0.4, 1e-12, 1e9, [(1e-12, 1e9), (1e-12, 1e9)])
    assert sampled - base == pytest.approx(2 * (1e-12 * 100e-6) ** 2 * 1e9, rel=1e-9)
    direct = noise.ota_share(100e-6, 0.4, 1e-12, 1e9, direct=True)
    assert direct - base == pytest.approx(100e-6 ** 2, rel=1e-9)


@pytest.mark.parametrize("sigma,beta", [(float("nan"), 0.4), (-1e-6, 0.4), (100e-6, 0.0)])
def test_ota_share_rejects_bad_input(sigma, beta):
    with pytest.raises(ms.MeasurementError):
        noise.ota_share(sigma, beta, 1e-12, 1e9)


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
