# ============================================================================
# test_filterbench.py: corner supplies and deck figures of the filter benches
# ============================================================================
from pathlib import Path

import pytest

from parlad import filterbench
from parlad import measure as ms

ROOT = Path(__file__).resolve().parent.parent

# header as signoff writes it for ss_cold
HEADER = "\n".join([
    ".lib /pdk/cornerMOShv.lib mos_ss",
    ".option seed=1 method=gear reltol=1e-3",
    ".temp -40",
    ".param vdd=3.0",
    ".param vddd=1.08",
])


@pytest.mark.parametrize("bench", ["response", "thd"])
def test_deck_keeps_the_corner_supply(bench):
    text = filterbench.deck(bench, HEADER, "/some/cells.spice", filterbench.ATTEMPTS[0], root=ROOT)
    assert filterbench.supplies(text) == {"vdd": 3.0, "vddd": 1.08}
    assert any(line.startswith(".param") and "code=15" in line for line in text.splitlines())


def test_bench_supply_line_would_override():
    text = HEADER + "\n.param vdd=3.3 vddd=1.2 code=15\n"
    assert filterbench.supplies(text) == {"vdd": 3.3, "vddd": 1.2}


@pytest.mark.parametrize("line,kept", [
    (".param vdd=3.3 vddd=1.2 code=15", ".param code=15"),
    (".param code=7 vdd=3.3", ".param code=7"),
    (".param vdd=3.3", None),
    (".param VDDD = 1.2", None),
    (".param amp=20m", ".param amp=20m"),
    ("VDD vdd 0 {vdd}", "VDD vdd 0 {vdd}"),
])
def test_strip_supplies(line, kept):
    assert filterbench.strip_supplies(line) == kept


def test_supply_that_is_not_a_number_fails():
    with pytest.raises(ms.MeasurementError):
        filterbench.supplies(".param vdd={3.3*k}\n")


LOG = """
cm_out_mv = 4.5
cm_in_start_mv = 61.0
cm_in_mv = 7.25
vcm_shift_mv = -1.5
vcm_ripple_mv = 0.8
vcmi_v = 1.21
"""


def test_deck_figures_pass_through():
    figures = filterbench.deck_figures("response", LOG)
    assert figures == {"cm_out_mv": 4.5, "cm_in_start_mv": 61.0, "cm_in_mv": 7.25, "vcm_shift_mv": -1.5,
                       "vcm_ripple_mv": 0.8, "vcmi_v": 1.21}
    assert filterbench.deck_figures("thd", LOG) == {"cm_in_start_mv": 61.0, "cm_in_mv": 7.25}


@pytest.mark.parametrize("missing", filterbench.DECK_FIGURES["response"])
def test_missing_deck_figure_fails(missing):
    log = "\n".join(line for line in LOG.splitlines() if not line.startswith(missing + " "))
    with pytest.raises(ms.MeasurementError):
        filterbench.deck_figures("response", log)


def test_garbled_deck_figure_fails():
    with pytest.raises(ms.MeasurementError):
        filterbench.deck_figures("thd", "cm_in_start_mv = nan\ncm_in_mv = 1.0\n")
