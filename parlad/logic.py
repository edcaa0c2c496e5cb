# ============================================================================
# logic.py: trim register benches in Icarus
# ============================================================================
"""Command bench of the trim register, run once in Icarus."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

REGISTER    = ROOT / "rtl" / "trim_register.sv"
BENCH       = ROOT / "rtl" / "bench" / "trim_bench.sv"
RESET_BENCH = ROOT / "rtl" / "bench" / "trim_reset_bench.sv"
MODEL       = ROOT / "model" / "parlad_model.sv"
TOOLS       = ("iverilog", "vvp")


class LogicError(RuntimeError):
    pass


# ============================================================================
# Figures
# ============================================================================
def read_count(text, name):
    """The one count printed as 'name = N' in a bench log."""
    lines = [line.strip() for line in text.splitlines()
             if re.match(rf"\s*{re.escape(name)}\b", line)]
    if not lines:
        raise LogicError(f"no '{name}' line in the log")
    if len(lines) > 1:
        raise LogicError(f"{len(lines)} '{name}' lines in the log")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[0])
    if not match:
        raise LogicError(f"garbled line: {lines[0]!r}")
    return int(match.group(1))


# ============================================================================
# Runs
# ============================================================================
def run(command, folder, log_name, cwd=None):
    result = subprocess.run(command, cwd=cwd or folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / log_name).write_text(log)
    if result.returncode != 0:
        raise LogicError(f"{' '.join(map(str, command))} exited with {result.returncode}"
                         f" (log {folder / log_name})")
    return log


def model_params(folder):
    target = folder / "model.params"
    run([sys.executable, "-m", "parlad.model", "params", "--ideal", "--out", str(target)],
        folder, "model_params.log", cwd=ROOT)
    if not target.is_file():
        raise LogicError("the model wrote no parameter file")
    return target


def bench(folder, model, params):
    for source in (REGISTER, BENCH, model):
        if not Path(source).is_file():
            raise LogicError(f"missing source {source}")
    run(["iverilog", "-g2012", f'-DMODEL_PARAMS="{Path(params).resolve()}"',
         "-o", "trim_bench.vvp", str(REGISTER), str(BENCH), str(model)],
        folder, "trim_bench_compile.log")
    log = run(["vvp", "-n", "trim_bench.vvp"], folder, "trim_bench.log")
    return read_count(log, "failures")


def reset_test(folder):
    for source in (REGISTER, RESET_BENCH):
        if not source.is_file():
            raise LogicError(f"missing source {source}")
    run(["iverilog", "-g2012", "-o", "trim_reset.vvp", str(REGISTER), str(RESET_BENCH)],
        folder, "trim_reset_compile.log")
    log = run(["vvp", "-n", "trim_reset.vvp"], folder, "trim_reset.log")
    return read_count(log, "unknown_outputs")


# ============================================================================
# Command
# ============================================================================
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m parlad.logic")
    parser.add_argument("--model", default=str(MODEL), help="model source")
    parser.add_argument("--params", help="model parameter file, made from the ideal design if not given")
    parser.add_argument("--dir", help="work folder, $SIGNOFF_DIR if not given")
    args = parser.parse_args(argv)

    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or str(folder) == ".":
        print("error: no work folder (--dir or SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        missing = [tool for tool in TOOLS if shutil.which(tool) is None]
        if missing:
            raise LogicError(f"missing tools: {' '.join(missing)}")
        params = Path(args.params) if args.params else model_params(folder)
        failures = bench(folder, Path(args.model), params)
        unknown = reset_test(folder)
    except LogicError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
