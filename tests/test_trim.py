"""The trim bench reuses its pick run only at the trim point itself."""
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
