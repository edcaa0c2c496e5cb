# ============================================================================
# flow.py: trim register through the stock OpenROAD flow
# ============================================================================
"""Command bench of the trim register layout, run once.

The flow works in a folder outside the project, and every figure is read
again from the final database with one Liberty corner loaded at a time."""
import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "trim_register"
TOOLS  = ("make", "openroad")
CORES  = 2

# Liberty of each corner, at the vddd corners of 1.08 V and 1.32 V
LIBERTY = {
    "slow": "lib/sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "lib/sg13g2_stdcell_fast_1p32V_m40C.lib",
}
LATE_DERATE  = 1.05
EARLY_DERATE = 0.95
DONE         = "parlad_check_done"


class FlowError(RuntimeError):
    pass


# ============================================================================
# Report readers
# ============================================================================
def read_slacks(text):
    """Worst setup and hold slack (ns) from report_worst_slack output."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*worst slack (max|min)\b(.*)$", line)
        if not match:
            continue
        kind = match.group(1)
        if kind in found:
            raise FlowError(f"two 'worst slack {kind}' lines")
        try:
            value = float(match.group(2))
        except ValueError:
            raise FlowError(f"garbled line: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise FlowError(f"no constrained path: {line.strip()!r}")
        found[kind] = value
    if DONE not in text:
        raise FlowError("the timing run did not finish")
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"no 'worst slack {kind}' line")
    return found["max"], found["min"]


VIOLATION = re.compile(r"\s*violation type:\s*\S")
CONTINUATION = re.compile(r"\s*(srcs:|comment:|congestion information:|bbox = \(.*\) on Layer \S)")
BOX = re.compile(r"\s*bbox = ")


def read_violations(report, log):
    """Violations in a check_drc report; the log must show that it ran.

    Each violation is its type line and the lines below it (sources,
    comment, box). Any other line, or a violation without a box, fails, so
    that a report of another layout never reads as clean.
    """
    if DONE not in log:
        raise FlowError("the route check did not finish")
    if report is None:
        raise FlowError("the route check wrote no report")
    count, boxed = 0, True
    for number, line in enumerate(report.splitlines(), 1):
        if not line.strip():
            continue
        if VIOLATION.match(line):
            if not boxed:
                raise FlowError(f"violation without a box above line {number}")
            count, boxed = count + 1, False
        elif count and CONTINUATION.match(line):
            boxed = boxed or bool(BOX.match(line))
        else:
            raise FlowError(f"unread line {number} of the route report: {line.strip()!r}")
    if not boxed:
        raise FlowError("the last violation has no box")
    return count


# ============================================================================
# Runs
# ============================================================================
def openroad(script, folder, name):
    path = folder / f"{name}.tcl"
    path.write_text(script)
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(path)],
                            cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise FlowError(f"openroad {path} exited with {result.returncode}")
    return log


def timing(results, folder, corner, platform):
    script = f"""\
read_liberty {platform / LIBERTY[corner]}
read_db {results / '6_final.odb'}
read_sdc {results / '6_final.sdc'}
read_spef {results / '6_final.spef'}
set_propagated_clock [all_clocks]
set_timing_derate -late {LATE_DERATE}
set_timing_derate -early {EARLY_DERATE}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
puts {DONE}
"""
    return read_slacks(openroad(script, folder, f"sta_{corner}"))


def route_check(results, folder):
    report = folder / "route_drc.rpt"
    report.unlink(missing_ok=True)
    script = f"""\
read_db {results / '6_final.odb'}
drt::check_drc -output_file {report}
puts {DONE}
"""
    log = openroad(script, folder, "route_drc")
    return read_violations(report.read_text() if report.is_file() else None, log)


def run_flow(work):
    # The flow's lvs target fails as installed, so the run stops at finish.
    # LVS of the drawn block is left to signoff.
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}", "finish"]
    environment = dict(os.environ, TMPDIR=os.environ.get("TMPDIR", "/tmp"))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT,
                                env=environment)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result.returncode != 0:
        raise FlowError(f"the flow exited with {result.returncode} (log {work / 'flow.log'})")
    return wall, cpu


# ============================================================================
# Command
# ============================================================================
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m parlad.flow")
    parser.add_argument("--work", help="flow folder outside the project, a new one under $TMPDIR if not given")
    args = parser.parse_args(argv)

    try:
        missing = [tool for tool in TOOLS if shutil.which(tool) is None]
        if missing:
            raise FlowError(f"missing tools: {' '.join(missing)}")
        if not os.environ.get("FLOW_HOME"):
            raise FlowError("FLOW_HOME is not set")
        if args.work:
            work = Path(args.work).resolve()
            work.mkdir(parents=True, exist_ok=True)
        else:
            work = Path(tempfile.mkdtemp(prefix="parlad-flow-"))
        if work.is_relative_to(ROOT):
            raise FlowError(f"the flow folder {work} lies inside the project")
        print(f"flow folder: {work}", file=sys.stderr)

        wall, cpu = run_flow(work)
        platform = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2"
        results = work / "results" / "ihp-sg13g2" / DESIGN / "base"
        if not (results / "6_final.odb").is_file():
            raise FlowError(f"no final database in {results}")
        checks = work / "checks"
        checks.mkdir(exist_ok=True)

        violations = route_check(results, checks)
        slacks = {corner: timing(results, checks, corner, platform) for corner in LIBERTY}
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    for corner, (setup, hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    print(f"wall_s = {wall:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
