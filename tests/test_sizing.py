# ============================================================================
# test_sizing.py: capacitor lines read by the sizing and noise figures
# ============================================================================
from pathlib import Path

import pytest

from parlad import loops
from parlad import netlist as net
from parlad import sizing

CIRCUITS = Path(__file__).resolve().parent.parent / "circuits"
FEEDBACK = "XCFP   sumn outp cap_cmim w=89.76u l=89.76u"
TRIM = "trimcap unit_w=2.11u"


def edited(tmp_path, name, old, new):
    text = (CIRCUITS / name).read_text()
    assert text.count(old) == 1
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def copy_circuits(tmp_path, name=None, old=None, new=None):
    for path in CIRCUITS.glob("int*.spice"):
        (tmp_path / path.name).write_text(path.read_text())
    if name:
        edited(tmp_path, name, old, new)
    return tmp_path


# ---------------------------------------------------------------- known values
def test_line_reads_its_sides_in_um():
    assert net.cap_line("XC1 a b cap_cmim w=89.76u l=4e-6") == ("XC1", "a", "b", 89.76, pytest.approx(4.0))


def test_read_gives_the_area_and_edge_value(tmp_path):
    path = tmp_path / "small.spice"
    path.write_text(".subckt small sumn outp\nXCFP sumn outp cap_cmim l=20u w=10u\n.ends small\n")
    _, caps, _ = sizing.read(path)
    # 1.5 fF/um2 on 200 um2 and 40 aF/um on 60 um of edge
    assert caps == [("XCFP", "outp", "sumn", pytest.approx(302.4e-15, rel=1e-9))]


# ---------------------------------------------------------------- any order
def test_reordered_line_gives_the_same_capacitance(tmp_path):
    path = edited(tmp_path, "int2.spice", FEEDBACK, "XCFP   sumn outp cap_cmim l=89.76u w=89.76u")
    assert sizing.read(path) == sizing.read(CIRCUITS / "int2.spice")
    assert sizing.analyse(path) == sizing.analyse(CIRCUITS / "int2.spice")


def test_reordered_line_keeps_the_loop_networks(tmp_path):
    folder = copy_circuits(tmp_path, "int2.spice", FEEDBACK, "XCFP   sumn outp cap_cmim l=89.76u w=89.76u")
    assert loops.networks(folder) == loops.networks(CIRCUITS)


def test_unequal_sides_in_both_orders(tmp_path):
    values = []
    for line in ("XCFP sumn outp cap_cmim w=10u l=40u", "XCFP sumn outp cap_cmim l=40u w=10u",
                 "XCFP sumn outp cap_cmim w=40u l=10u"):
        path = tmp_path / "small.spice"
        path.write_text(f".subckt small sumn outp\n{line}\n.ends small\n")
        values.append(sizing.read(path)[1][0][3])
    assert values == [pytest.approx(values[0], rel=1e-12)] * 3
    assert values[0] == pytest.approx(sizing.cap_value(10, 40), rel=1e-12)


# ---------------------------------------------------------------- lines not read whole
@pytest.mark.parametrize("new", [
    "XCFP   sumn outp cap_cmim w=89.76u l=89.76u m=2",
    "XCFP   sumn outp cap_cmim m=2 w=89.76u l=89.76u",
    "XCFP   sumn outp cap_cmim w=89.76u l=89.76u mm_ok=0",
    "XCFP   sumn outp cap_cmim w={unit_w} l=89.76u",
    "XCFP   sumn outp cap_cmim w=89.76u",
    "XCFP   sumn outp cap_cmim w=89.76u w=89.76u l=89.76u",
    "XCFP   sumn outp cap_cmim w=89.76um l=89.76u",
])
def test_line_not_read_whole_fails(tmp_path, new):
    path = edited(tmp_path, "int2.spice", FEEDBACK, new)
    with pytest.raises(ValueError):
        sizing.read(path)


def test_multiplied_line_fails_in_the_loop_networks(tmp_path):
    folder = copy_circuits(tmp_path, "int3.spice", "XCFP   sumn outp cap_cmim w=",
                           "XCFP   sumn outp cap_cmim m=2 w=")
    with pytest.raises(ValueError):
        loops.networks(folder)


@pytest.mark.parametrize("new", ["trimcap unit_w=2.11u m=2", "trimcap unit_w={2.11u}", "trimcap",
                                 "trimcap w=2.11u"])
def test_trim_instance_not_read_whole_fails(tmp_path, new):
    text = (CIRCUITS / "int1.spice").read_text()
    assert text.count(TRIM) == 4
    path = tmp_path / "int1.spice"
    path.write_text(text.replace(TRIM, new, 1))
    with pytest.raises(ValueError):
        sizing.read(path)


def test_trim_instance_reads_code_15():
    _, caps, _ = sizing.read(CIRCUITS / "int1.spice")
    trims = [value for name, *_, value in caps if name.startswith("XT")]
    assert trims == [pytest.approx((38 + 15) * sizing.cap_value(2.11, 2.11), rel=1e-12)] * 4
