"""Reading of the side-by-side cost comparison."""
import math

import pytest

from parlad import measure as ms
from parlad import speed

LOG = """Transient iterations = 141957
Transient timepoints = 34655
Accepted timepoints = 24869
Rejected timepoints = 9786
Transient analysis time = 673.185
Transient load time = 397.331
Transient factor time = 43.1724
Transient solve time = 12.2313
"""


def test_run_cost_reads_every_counter():
    cost = speed.run_cost(LOG)
    assert cost["timepoints"] == 34655 and cost["rejected"] == 9786
    assert math.isclose(cost["analysis_s"], 673.185)


def test_run_cost_without_a_counter_fails():
    with pytest.raises(ms.MeasurementError, match="Transient solve time"):
        speed.run_cost(LOG.replace("Transient solve time = 12.2313\n", ""))


def test_trim_figure_is_the_benchs_own_reading(tmp_path):
    attempt = tmp_path / "trim" / "tt" / "pick" / "attempt1"
    attempt.mkdir(parents=True)
    (tmp_path / "trim" / "tt" / "command.log").write_text("pick_db = 0.0093\ncode = 15\n")
    assert speed.figures("trim", attempt, 3.3) == {"trim_db": 0.0093}


def test_trim_figure_missing_fails(tmp_path):
    attempt = tmp_path / "trim" / "tt" / "pick" / "attempt0"
    attempt.mkdir(parents=True)
    (tmp_path / "trim" / "tt" / "command.log").write_text("code = 15\n")
    with pytest.raises(ms.MeasurementError, match="pick_db"):
        speed.figures("trim", attempt, 3.3)


def test_moves_against_precision():
    assert speed.moved_beyond("f0_khz", 200.0, 200.01) == pytest.approx(0.5)
    assert speed.moved_beyond("h3_uv", 10.0, 12.5) == pytest.approx(2.5)
    assert speed.moved_beyond("trim_db", 0.010, 0.004) == pytest.approx(0.6)
