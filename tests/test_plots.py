# ============================================================================
# test_plots.py: datasheet plot inputs, missing and garbled
# ============================================================================
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)

HEADER = ".lib models mos_tt\n.param vdd=3.3\n.param vddd=1.2\n"
VALUES = "row,where,value,unit,netlist\nf0,tt,200.167,kHz,schematic\nf0,ss_cold,200.157,kHz,schematic\n"


def response_run(tmp_path):
    folder = tmp_path / "parlad" / "spec" / "response" / "tt"
    (folder / "attempt0").mkdir(parents=True)
    (folder / "header.spice").write_text(HEADER)
    (folder / "command.log").write_text("f0_khz = 200.167\n")
    return folder


def test_missing_response_record_fails(tmp_path):
    folder = response_run(tmp_path)
    with pytest.raises(plots.InputError, match="response.txt is missing"):
        plots.fitted_response(folder)


def test_missing_response_record_exits_non_zero(tmp_path, capsys):
    response_run(tmp_path)
    argv = ["--signoff", str(tmp_path / "parlad"), "--config", str(ROOT / "signoff" / "parlad.toml"),
            "--only", "response", "--out", str(tmp_path / "img"), "--run", "CI run of commit 1234567"]
    assert plots.main(argv) == 1
    assert "response.txt" in capsys.readouterr().err


def test_plots_without_run_name_fail(tmp_path):
    response_run(tmp_path)
    argv = ["--signoff", str(tmp_path / "parlad"), "--config", str(ROOT / "signoff" / "parlad.toml"),
            "--only", "response", "--out", str(tmp_path / "img")]
    with pytest.raises(SystemExit) as stop:
        plots.main(argv)
    assert stop.value.code != 0


def test_values_read(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    items = plots.read_values(path)
    assert [item["value"] for item in items] == [200.167, 200.157]
    assert items[1]["where"] == "ss_cold"


@pytest.mark.parametrize("text, message", [
    (VALUES.replace("200.157", "2OO.157"), ":3:"),
    (VALUES.replace(",kHz,schematic\nf0,ss", ",kHz\nf0,ss"), ":2:"),
    (VALUES.replace("row,where", "name,where"), "first line"),
    ("", "first line"),
])
def test_garbled_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(plots.InputError, match=message):
        plots.read_values(path)


def test_garbled_values_exit_non_zero(tmp_path, capsys):
    spec = tmp_path / "parlad" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(VALUES.replace("200.157", "nan?"))
    argv = ["--table", "results", "--signoff", str(tmp_path / "parlad"), "--config", str(ROOT / "signoff" / "parlad.toml"),
            "--run", "CI run of commit 1234567"]
    assert plots.main(argv) == 1
    assert "values.csv:3" in capsys.readouterr().err
