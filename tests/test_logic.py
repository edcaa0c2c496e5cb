# ============================================================================
# test_logic.py: figure readers of the logic bench and the flow
# ============================================================================
from pathlib import Path

import pytest

from parlad import flow
from parlad import logic

CASES = Path(__file__).parent / "cases"


# ---------------------------------------------------------------- bench log
def test_count_from_known_log():
    text = (CASES / "logic_bench.log").read_text()
    assert logic.read_count(text, "failures") == 2


def test_count_missing_line():
    text = (CASES / "logic_bench.log").read_text().replace("failures = 2\n", "")
    with pytest.raises(logic.LogicError):
        logic.read_count(text, "failures")


@pytest.mark.parametrize("line", ["failures = ", "failures = x", "failures = -1",
                                  "failures = 2.5", "failures 0", "failures = 0 0"])
def test_count_garbled_line(line):
    with pytest.raises(logic.LogicError):
        logic.read_count(f"code  0 gain -2.8898 dB\n{line}\n", "failures")


def test_count_two_lines():
    with pytest.raises(logic.LogicError):
        logic.read_count("failures = 0\nfailures = 3\n", "failures")


def test_count_other_name_ignored():
    assert logic.read_count("checks = 13\nunknown_outputs = 4\n", "unknown_outputs") == 4


def test_bench_fails_without_tools(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main(["--dir", str(tmp_path), "--params", str(tmp_path / "p")]) != 0
    assert "=" not in capsys.readouterr().out


def test_bench_fails_on_broken_model(tmp_path, capsys):
    model = tmp_path / "broken.sv"
    model.write_text("module parlad_model (input wire clk;\n")
    params = tmp_path / "model.params"
    params.write_text("")
    assert logic.main(["--dir", str(tmp_path), "--model", str(model), "--params", str(params)]) != 0
    assert "failures" not in capsys.readouterr().out


# ---------------------------------------------------------------- timing report
def test_slacks_from_known_report():
    setup, hold = flow.read_slacks((CASES / "logic_sta.log").read_text())
    assert setup == pytest.approx(15.6552)
    assert hold == pytest.approx(0.1879)


def test_slacks_in_either_order():
    text = "worst slack min -0.0310\nworst slack max 2.5000\n" + flow.DONE
    assert flow.read_slacks(text) == (pytest.approx(2.5), pytest.approx(-0.031))


@pytest.mark.parametrize("drop", ["worst slack max 15.6552\n", "worst slack min 0.1879\n",
                                  "parlad_check_done\n"])
def test_slacks_missing_line(drop):
    text = (CASES / "logic_sta.log").read_text().replace(drop, "")
    with pytest.raises(flow.FlowError):
        flow.read_slacks(text)


@pytest.mark.parametrize("value", ["INF", "-INF", "nan", "", "0.18x"])
def test_slacks_garbled_or_unconstrained(value):
    text = f"worst slack max 15.6552\nworst slack min {value}\n{flow.DONE}\n"
    with pytest.raises(flow.FlowError):
        flow.read_slacks(text)


# ---------------------------------------------------------------- route check
def test_violations_from_known_report():
    report = (CASES / "logic_route_drc.rpt").read_text()
    assert flow.read_violations(report, flow.DONE) == 2


def test_violations_clean_report():
    assert flow.read_violations("", f"[INFO DRT-0177] ...\n{flow.DONE}\n") == 0


def test_violations_check_did_not_run():
    report = (CASES / "logic_route_drc.rpt").read_text()
    with pytest.raises(flow.FlowError):
        flow.read_violations(report, "[ERROR ODB-0001] no such file")
    with pytest.raises(flow.FlowError):
        flow.read_violations(None, flow.DONE)


def test_violations_indented_report():
    report = (CASES / "flow_route_drc_indented.rpt").read_text()
    assert flow.read_violations(report, flow.DONE) == 3


def test_violations_garbled_report():
    report = (CASES / "flow_route_drc_garbled.rpt").read_text()
    with pytest.raises(flow.FlowError):
        flow.read_violations(report, flow.DONE)


@pytest.mark.parametrize("text", [
    "violation type: Short\n\tsrcs: net:a net:b\n",
    "violation type: Short\n\tsrcs: net:a net:b\nviolation type: Short\n"
    "\tbbox = (1.0, 1.0) - (1.2, 1.2) on Layer Metal2\n",
    "\tbbox = (1.0, 1.0) - (1.2, 1.2) on Layer Metal2\n",
    "violation type:\n\tbbox = (1.0, 1.0) - (1.2, 1.2) on Layer Metal2\n",
    "Violations: 4\n",
])
def test_violations_broken_entries(text):
    with pytest.raises(flow.FlowError):
        flow.read_violations(text, flow.DONE)
