# ============================================================================
# test_layout_rules.py: layout rule measurement and the LVS schematic
# ============================================================================
import math
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT))

import rules  # noqa: E402
from parlad import netlist as net  # noqa: E402

LAYERS = rules.kit_layers(["Activ", "pSD", "NWell", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"])


def box(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))


def tie(cell, x, y):
    box(cell, "Activ", x, y, x + 1, y + 1)
    box(cell, "pSD", x - 0.2, y - 0.2, x + 1.2, y + 1.2)


def write(tmp_path, cell, name="case.gds"):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path = tmp_path / name
    library.write_gds(str(path))
    return path


# ----------------------------------------------------------------------------
# Layouts
# ----------------------------------------------------------------------------
def passing():
    cell = gdstk.Cell("top")
    tie(cell, 0, 0)
    box(cell, "Activ", 5, 0, 11, 1)                         # N+ 10 um from the tie at most
    box(cell, "NWell", 30, -5, 60, 5)
    box(cell, "Activ", 40, 0, 41, 1)                        # P+ in the well is no N+
    box(cell, "pSD", 39.8, -0.2, 41.2, 1.2)
    box(cell, "Metal1", 0, 10, 5, 10.5)                     # 0.5 wide, 0.30 space, 5 um run
    box(cell, "Metal1", 0, 10.8, 5, 11.0)
    box(cell, "Metal2", 0, 20, 5, 20.5)                     # 0.30 space
    box(cell, "Metal2", 0, 20.8, 5, 21.0)
    box(cell, "Metal3", 0, 30, 12, 42)                      # 12 um square, 0.70 space over 12 um
    box(cell, "Metal3", 0, 42.7, 12, 43)
    box(cell, "TopMetal2", 0, 60, 60, 66)                   # 6 um wide, 6 um space over 60 um
    box(cell, "TopMetal2", 0, 72, 60, 74)
    return cell


def test_passing_layout_meets_every_rule(tmp_path):
    figures = rules.measure(write(tmp_path, passing()))
    assert figures["lu_b_distance_um"] == pytest.approx(10.0, abs=0.02)
    assert figures["metal1_wide_space_margin_um"] == pytest.approx(0.30 - 0.22, abs=1e-3)
    assert figures["metal2_wide_space_margin_um"] == pytest.approx(0.30 - 0.24, abs=1e-3)
    assert figures["metal3_wide_space_margin_um"] == pytest.approx(0.70 - 0.60, abs=1e-3)
    assert figures["topmetal2_wide_space_margin_um"] == pytest.approx(6.0 - 5.0, abs=1e-3)
    assert figures["metal4_wide_space_margin_um"] == math.inf


def test_far_n_plus_breaks_lu_b(tmp_path):
    cell = gdstk.Cell("top")
    tie(cell, 0, 0)
    box(cell, "Activ", 25, 0, 26, 1)
    assert rules.measure(write(tmp_path, cell))["lu_b_distance_um"] == pytest.approx(25.0, abs=0.02)


@pytest.mark.parametrize("near, far", [(22.0, 31.0), (31.0, 22.0)])
def test_lu_b_takes_the_farthest_area_in_either_order(tmp_path, near, far):
    cell = gdstk.Cell("top")
    tie(cell, 0, 0)
    box(cell, "Activ", 1 + near - 1, 0, 1 + near, 1)
    box(cell, "Activ", 0, 1 + far - 1 + 0, 1, 1 + far)
    assert rules.measure(write(tmp_path, cell))["lu_b_distance_um"] == pytest.approx(max(near, far), abs=0.02)


def test_n_plus_inside_a_well_or_with_no_tie(tmp_path):
    cell = gdstk.Cell("top")
    box(cell, "Activ", 0, 0, 1, 1)
    assert rules.measure(write(tmp_path, cell, "bare.gds"))["lu_b_distance_um"] == math.inf
    box(cell, "NWell", -1, -1, 2, 2)
    assert rules.measure(write(tmp_path, cell, "well.gds"))["lu_b_distance_um"] == 0.0


def test_metal1_wide_space_broken(tmp_path):
    cell = gdstk.Cell("top")
    box(cell, "Metal1", 0, 0, 5, 0.5)
    box(cell, "Metal1", 0, 0.7, 5, 0.9)                     # 0.20 against 0.22
    assert rules.measure(write(tmp_path, cell))["metal1_wide_space_margin_um"] == pytest.approx(-0.02, abs=1e-3)


def test_narrow_line_or_short_run_is_not_held_to_the_wide_rule(tmp_path):
    cell = gdstk.Cell("top")
    box(cell, "Metal1", 0, 0, 5, 0.3)                       # exactly 0.3 is not wide
    box(cell, "Metal1", 0, 0.5, 5, 0.7)
    box(cell, "Metal2", 0, 10, 5, 10.5)
    box(cell, "Metal2", 0, 10.7, 0.9, 10.9)                 # 0.9 um run
    figures = rules.measure(write(tmp_path, cell))
    assert figures["metal1_wide_space_margin_um"] == math.inf
    assert figures["metal2_wide_space_margin_um"] == math.inf


@pytest.mark.parametrize("first, second", [(0.22, 0.19), (0.19, 0.22)])
def test_metal5_takes_the_least_margin_in_either_order(tmp_path, first, second):
    cell = gdstk.Cell("top")
    box(cell, "Metal5", 0, 0, 5, 1)
    box(cell, "Metal5", 0, 1 + first, 5, 1.5 + first)
    box(cell, "Metal5", 0, -second - 0.5, 5, -second)
    margin = rules.measure(write(tmp_path, cell))["metal5_wide_space_margin_um"]
    assert margin == pytest.approx(min(first, second) - 0.24, abs=1e-3)


def test_ten_micron_rule_and_top_metal(tmp_path):
    cell = gdstk.Cell("top")
    box(cell, "Metal4", 0, 0, 12, 12)
    box(cell, "Metal4", 0, 12.5, 12, 12.8)                  # 0.5 against 0.6
    box(cell, "TopMetal2", 0, 30, 60, 36)
    box(cell, "TopMetal2", 0, 40, 60, 42)                   # 4 against 5
    figures = rules.measure(write(tmp_path, cell))
    assert figures["metal4_wide_space_margin_um"] == pytest.approx(-0.1, abs=1e-3)
    assert figures["topmetal2_wide_space_margin_um"] == pytest.approx(-1.0, abs=1e-3)


def test_notch_within_one_shape_counts(tmp_path):
    cell = gdstk.Cell("top")
    outline = [(0, 0), (5, 0), (5, 2.2), (0, 2.2), (0, 1.2), (4, 1.2), (4, 1.0), (0, 1.0)]
    number, datatype = LAYERS["Metal3"]
    cell.add(gdstk.Polygon(outline, layer=number, datatype=datatype))
    assert rules.measure(write(tmp_path, cell))["metal3_wide_space_margin_um"] == pytest.approx(0.2 - 0.24, abs=1e-3)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
def run_script(path):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), str(path)], capture_output=True, text=True)


def test_missing_gds_fails(tmp_path):
    result = run_script(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "lu_b_distance_um" not in result.stdout


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 3)
    result = run_script(path)
    assert result.returncode != 0
    assert "lu_b_distance_um" not in result.stdout


def test_script_prints_every_figure(tmp_path):
    result = run_script(write(tmp_path, passing()))
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names[:7] == ["lu_b_distance_um", "metal1_wide_space_margin_um", "metal2_wide_space_margin_um",
                         "metal3_wide_space_margin_um", "metal4_wide_space_margin_um",
                         "metal5_wide_space_margin_um", "topmetal2_wide_space_margin_um"]


# ----------------------------------------------------------------------------
# Flat schematic for LVS
# ----------------------------------------------------------------------------
INNER = """* two levels with parameters
.subckt pair a b vss size=2u
.param half={size/2}
XA a b vss vss sg13_hv_nmos w={half} l=0.45u   $ half
XB b a vss vss sg13_hv_nmos w={size*3} l=0.45u ng={max(1,floor(size/1u+0.5))}
.ends pair
.subckt outer x y vss
XP1 x mid vss pair size=4u
XP2 mid y vss pair
.ends outer
"""


@pytest.mark.parametrize("text, value", [("0.45u", 0.45e-6), ("{10u*k}", 30e-6), ("{max(1,floor(k/2+0.5))}", 2.0),
                                         ("400f", 4e-13), ("{sqrt(3.3*k)*1u}", 3.1464e-6), ("2meg", 2e6)])
def test_values_and_expressions(text, value):
    assert net.evaluate(text, {"k": 3.0}) == pytest.approx(value, rel=1e-4)


def test_flatten_types_numeric_sizes_and_local_nets(tmp_path):
    (tmp_path / "outer.spice").write_text(INNER)
    blocks = net.read_blocks(["outer"], tmp_path)
    text = net.flatten("XU  p q vss outer\n", blocks)
    devices = {line.split()[0]: line.split("$")[0].split() for line in text.splitlines() if line.startswith("X")}
    assert set(devices) == {"XU_XP1_XA", "XU_XP1_XB", "XU_XP2_XA", "XU_XP2_XB"}
    assert devices["XU_XP1_XA"][1:5] == ["p", "xu_mid", "vss", "vss"]
    assert devices["XU_XP2_XB"][1:3] == ["q", "xu_mid"]
    assert "w=2u" in devices["XU_XP1_XA"] and "w=12u" in devices["XU_XP1_XB"] and "ng=4" in devices["XU_XP1_XB"]
    assert "w=1u" in devices["XU_XP2_XA"] and "w=6u" in devices["XU_XP2_XB"] and "ng=2" in devices["XU_XP2_XB"]
    assert "{" not in text


def test_unflatten_gives_back_the_instances(tmp_path):
    (tmp_path / "outer.spice").write_text(INNER)
    text = "* head\nXU  p q vss outer   $ why\nXKEEP p 0 cap_cmim w=2u l=2u\n"
    flat = net.flatten(text, net.read_blocks(["outer"], tmp_path))
    assert "XU_XP1_XA" in flat
    assert net.unflatten(flat) == text


def test_flatten_refuses_a_wrong_pin_count(tmp_path):
    (tmp_path / "outer.spice").write_text(INNER)
    with pytest.raises(ValueError):
        net.flatten("XU p q outer\n", net.read_blocks(["outer"], tmp_path))


def test_drawn_int1_holds_kit_devices_only():
    from parlad import design as dsg
    d = dsg.design()
    text, _ = net.integrator_text(d.integrators[0], d.counts[0], d.unit, d.trim_unit, drawn=True)
    elements = [line.split("$")[0].split() for line in text.splitlines() if line.startswith("X")]
    models = {[word for word in words if "=" not in word][-1] for words in elements}
    assert models == {"sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim"}
    assert "{" not in text
    assert sum(words[0].startswith("XCFP_") for words in elements) == d.counts[0]["feedback"]


def test_pair_order_is_near_common_centroid():
    import int1
    order = int1.Ota.common_centroid(["a"] * 11, ["b"] * 11)
    places = {side: [k for k, name in enumerate(order) if name == side] for side in "ab"}
    assert len(places["a"]) == len(places["b"]) == 11
    assert abs(sum(places["a"]) - sum(places["b"])) <= 1


def test_sizing_reads_the_flat_int1_like_the_hierarchical_one(tmp_path):
    from parlad import design as dsg
    from parlad import sizing
    d = dsg.design()
    integ, entry = d.integrators[0], d.counts[0]
    views = {}
    for drawn in (False, True):
        text, _ = net.integrator_text(integ, entry, d.unit, d.trim_unit, drawn=drawn)
        path = tmp_path / f"int1_{drawn}.spice"
        path.write_text(text)
        views[drawn] = sizing.read(path)
    ports, caps, switches = views[True]
    assert ports == views[False][0]
    assert switches == views[False][2]
    flat = {name: value for name, *_, value in caps}
    for name, *_, value in views[False][1]:
        # the drawn units carry more edge than one square of the same area
        assert flat[name] == pytest.approx(value, rel=0.02)
