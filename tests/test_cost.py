"""The CPU and stop table of the whole-filter benches of a sign-off run."""
import pytest

from parlad import cost


def bench_log(root, bench, corner, text):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


TRIM = "pick_db = 0.01\ncpu_s = 1500\npick_retries = 1\nverify_retries = 0\nhold_retries = 2\nruns = 2\n"


SHIFTED = "".join(f"shift_{line}\n" for line in TRIM.replace("runs = 2", "runs = 3").splitlines())


def full_run(root):
    bench_log(root, "trim", "ss_hot", TRIM)
    bench_log(root, "trim", "tt", TRIM.replace("cpu_s = 1500", "cpu_s = 600") + SHIFTED)
    bench_log(root, "response", "tt", "f0_khz = 200.1\ncpu_s = 700\nretries = 0\n")
    bench_log(root, "thd", "tt", "cpu_s = 800.5\nretries = 1\n")


def test_every_bench_and_its_stops(tmp_path):
    full_run(tmp_path)
    rows = cost.runs(tmp_path)
    assert rows == [("trim", "ss_hot", 1500.0, 3, 2), ("trim", "tt", 600.0, 3, 2),
                    ("trim shifted", "tt", 1500.0, 3, 3),
                    ("response", "tt", 700.0, 0, 1), ("thd", "tt", 800.5, 1, 1)]


def test_shifted_case_missing_a_figure_fails(tmp_path):
    full_run(tmp_path)
    log = tmp_path / "spec" / "trim" / "tt" / "command.log"
    log.write_text(log.read_text().replace("shift_hold_retries = 2\n", ""))
    with pytest.raises(cost.CostError, match="shift_hold_retries"):
        cost.runs(tmp_path)


def test_missing_bench_fails(tmp_path):
    full_run(tmp_path)
    (tmp_path / "spec" / "thd" / "tt" / "command.log").unlink()
    with pytest.raises(cost.CostError, match="no run of thd"):
        cost.runs(tmp_path)


def test_missing_figure_fails(tmp_path):
    full_run(tmp_path)
    (tmp_path / "spec" / "response" / "tt" / "command.log").write_text("cpu_s = 700\n")
    with pytest.raises(cost.CostError, match="retries"):
        cost.runs(tmp_path)


def test_garbled_figure_fails(tmp_path):
    full_run(tmp_path)
    (tmp_path / "spec" / "thd" / "tt" / "command.log").write_text("cpu_s = lots\nretries = 0\n")
    with pytest.raises(cost.CostError, match="not a number"):
        cost.runs(tmp_path)


def test_main_fails_without_a_run(tmp_path, capsys):
    assert cost.main([str(tmp_path)]) == 1
    assert "no run of trim" in capsys.readouterr().err
