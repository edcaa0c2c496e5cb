# ============================================================================
# speed.py: whole-filter transient cost, side by side with a reference commit
# ============================================================================
"""Usage: python3 -m parlad.speed [--old REF] [--new REF] [--out build/speed]
       python3 -m parlad.speed profile RUN_FOLDER

The first form checks out both commits into their own work trees, draws and
extracts INT1 in each, and runs the same whole-filter benches of both at the
same time on this machine: the response at tt, the THD at tt, ss_hot and
ss_cold, and the trim reading at tt. Each transient's cpu_s, stops and
timepoints are printed with the ratio of new to old, and every figure is
held to its precision: the response and THD figures read from both records
by this tree's measurement code, the trim figure as each commit's bench
printed it. The second form prints the cost of one run from its log and
waveform file.
"""
import argparse
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from parlad import measure as ms
from parlad import post
from parlad import trim

REFERENCE = "728a0a9"
CONFIG = "signoff/parlad.toml"
TARGET_RATIO = 0.6

# bench, corners, waveform file
CASES = [("response", ["tt"], "response.txt"),
         ("thd", ["tt", "ss_hot", "ss_cold"], "thd.txt"),
         ("trim", ["tt"], "tone.txt")]

# Precision that a faster deck must keep, figure by figure
PRECISION = {"f0_pct": 0.01, "passband_db": 0.01, "att100_db": 0.05, "att400_db": 0.05,
             "harmonic_uv": 1.0, "trim_db": 0.01}
HARMONICS = range(2, 10)

COST_LINES = {"timepoints": "Transient timepoints", "accepted": "Accepted timepoints",
              "rejected": "Rejected timepoints", "iterations": "Transient iterations",
              "analysis_s": "Transient analysis time", "load_s": "Transient load time",
              "factor_s": "Transient factor time", "solve_s": "Transient solve time"}


# ---------------------------------------------------------------- cost of one run
def run_cost(log_text):
    """Counters of the last transient in an ngspice log with 'rusage all'; a missing one fails."""
    cost = {}
    for key, label in COST_LINES.items():
        found = re.findall(rf"^{label}\s*=\s*([-+0-9.eE]+)", log_text, re.M)
        if not found:
            raise ms.MeasurementError(f"'{label}' is not in the log")
        cost[key] = float(found[-1])
    return cost


def step_map(time, period=post.PERIOD, edge=20e-9, start=5.5e-6, width=5e-9):
    """Accepted timepoints a period and the least step in each slot of the period after the clock edge."""
    time = np.asarray(time, dtype=float)
    steps = np.diff(time)
    at = time[1:]
    keep = at > start
    if keep.sum() < 100:
        raise ms.MeasurementError("too few timepoints after the start of the record")
    periods = (at[keep][-1] - at[keep][0]) / period
    position = (at[keep] - edge) % period
    slots = []
    for low in np.arange(0, period, width):
        inside = (position >= low) & (position < low + width)
        count = int(inside.sum())
        least = float(steps[keep][inside].min()) if count else float("nan")
        slots.append((low, count / periods, least))
    return keep.sum() / periods, slots


def profile(folder):
    folder = Path(folder)
    log = (folder / "run.log").read_text()
    cost = run_cost(log)
    waves = [path for path in folder.glob("*.txt") if path.name != "run.log"]
    if not waves:
        raise ms.MeasurementError(f"no waveform file in {folder}")
    time = np.loadtxt(waves[0], usecols=0)
    periods = time[-1] / post.PERIOD
    per_period, slots = step_map(time)
    print(f"run                       {folder}")
    equations = re.findall(r"Circuit Equations = (\d+)", log)
    print(f"equations                 {equations[-1] if equations else 'not printed'}")
    print(f"cpu_s                     {cost['analysis_s']:.1f}")
    print(f"timepoints a period       {cost['timepoints'] / periods:.1f}")
    print(f"rejected a period         {cost['rejected'] / periods:.1f}")
    print(f"Newton iterations a period {cost['iterations'] / periods:.1f}")
    print(f"iterations a timepoint    {cost['iterations'] / cost['timepoints']:.2f}")
    print(f"device evaluation share   {100 * cost['load_s'] / cost['analysis_s']:.1f} %")
    print(f"factor and solve share    {100 * (cost['factor_s'] + cost['solve_s']) / cost['analysis_s']:.1f} %")
    print(f"accepted a period in the record {per_period:.1f}")
    print("ns after clk rises   points a period   least step (ps)")
    for low, count, least in slots:
        if count >= 2:
            print(f"{low * 1e9:6.0f} to {low * 1e9 + 5:3.0f}      {count:8.1f}          {least * 1e12:9.1f}")


# ---------------------------------------------------------------- figures of both records
def harmonics_uv(path, vdd):
    """Amplitudes of the THD record's harmonics 2 to 9 in uV, read as the THD bench reads them."""
    time, data, instants = post.sampled(path, 3, vdd, post.THD_START - 10 * post.PERIOD,
                                        post.THD_SAMPLES + 10)
    vout = ms.sample(time, data[1], instants)
    a = ms.tone_denominator(vout, [200e3 * h for h in range(1, post.THD_FIT_HARMONICS + 1)], post.RATE)
    freqs = [200e3 * h for h in HARMONICS if 200e3 * h < post.RATE / 2]
    amps = np.abs(ms.steady_tones(vout, freqs, post.RATE, a, post.THD_SAMPLES))
    return {f"h{h}_uv": 1e6 * amp for h, amp in zip(HARMONICS, amps)}


def printed_figure(log, name):
    """A figure that a bench printed in its command log; a missing one fails."""
    found = re.findall(rf"(?m)^{name} = (\S+)$", Path(log).read_text())
    if not found:
        raise ms.MeasurementError(f"{log} does not print {name}")
    return float(found[-1])


def figures(bench, folder, vdd):
    """Response and THD figures read from the record by this tree's code.

    The trim record of 728a0a9 runs to 14 us, too short for the free-pole
    reading that needs 22 us (finding T1), so the trim figure is each
    commit's own reading at code 15 as its bench printed it.
    """
    folder = Path(folder)
    if bench == "response":
        found = post.response(folder, vdd, 1.2)
        return {key: found[key] for key in ("f0_khz", "passband_db", "att100_db", "att400_db")}
    if bench == "thd":
        return harmonics_uv(folder / "thd.txt", vdd)
    return {"trim_db": printed_figure(folder.parent.parent / "command.log", "pick_db")}


def moved_beyond(name, old, new):
    """How far a figure moved against its precision; above 1 is beyond it."""
    if name == "f0_khz":
        return abs(new / old - 1) * 100 / PRECISION["f0_pct"]
    if name.startswith("h") and name.endswith("_uv"):
        return abs(new - old) / PRECISION["harmonic_uv"]
    return abs(new - old) / PRECISION[name]


# ---------------------------------------------------------------- side by side
def work_tree(repo, ref, path):
    if path.exists():
        subprocess.run(["git", "worktree", "remove", "--force", str(path)], cwd=repo, check=False)
        shutil.rmtree(path, ignore_errors=True)
    subprocess.run(["git", "worktree", "add", "--detach", str(path), ref], cwd=repo, check=True,
                   stdout=subprocess.DEVNULL)
    subprocess.run(["make", "layout"], cwd=path, check=True, stdout=subprocess.DEVNULL)


def simulate(tree, bench, corners):
    log = tree / f"sim-{bench}.log"
    with open(log, "w") as out:
        code = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--samples", "0"],
                              cwd=tree, stdout=out, stderr=subprocess.STDOUT).returncode
    return code


def runs_of(tree, bench, corner):
    """Every attempt folder of one bench at one corner, in order, with the one that completed last."""
    base = tree / "build" / "signoff" / f"parlad.sim.{bench}" / "spec" / bench / corner
    if bench == "trim":
        base = base / "pick"
    attempts = sorted(base.glob("attempt*"), key=lambda path: int(path.name[len("attempt"):]))
    if not attempts:
        raise ms.MeasurementError(f"no run of {bench} at {corner} in {base}")
    return attempts


def corner_vdd(tree, bench, corner):
    header = tree / "build" / "signoff" / f"parlad.sim.{bench}" / "spec" / bench / corner / "header.spice"
    found = re.findall(r"(?m)^\.param vdd\s*=\s*(\S+)", header.read_text())
    if not found:
        raise ms.MeasurementError(f"no vdd in {header}")
    return float(found[-1])


def side_by_side(old_ref, new_ref, out):
    repo = Path.cwd()
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    trees = {"old": out / "old", "new": out / "new"}
    for label, ref in (("old", old_ref), ("new", new_ref)):
        work_tree(repo, ref, trees[label])

    jobs = [(label, bench, corners) for label in trees for bench, corners, _ in CASES]
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        codes = list(pool.map(lambda job: simulate(trees[job[0]], job[1], job[2]), jobs))
    for (label, bench, _), code in zip(jobs, codes):
        if code != 0:
            print(f"error: signoff sim of {bench} in the {label} tree exited {code}; "
                  f"see {trees[label] / f'sim-{bench}.log'}", file=sys.stderr)
            return 1

    total = {"old": 0.0, "new": 0.0}
    worst = 0.0
    print(f"{'run':18s} {'old cpu_s':>10s} {'new cpu_s':>10s} {'ratio':>6s} {'old stops':>9s} {'new stops':>9s} "
          f"{'old points':>10s} {'new points':>10s}")
    rows = []
    for bench, corners, _ in CASES:
        for corner in corners:
            cost, stops, records, vdd = {}, {}, {}, {}
            for label, tree in trees.items():
                attempts = runs_of(tree, bench, corner)
                counters = [run_cost((path / "run.log").read_text()) for path in attempts]
                cost[label] = counters
                stops[label] = len(attempts) - 1
                records[label] = attempts[-1]
                vdd[label] = corner_vdd(tree, bench, corner)
            old_cpu = sum(c["analysis_s"] for c in cost["old"])
            new_cpu = sum(c["analysis_s"] for c in cost["new"])
            total["old"] += old_cpu
            total["new"] += new_cpu
            print(f"{bench + ' ' + corner:18s} {old_cpu:10.0f} {new_cpu:10.0f} {new_cpu / old_cpu:6.3f} "
                  f"{stops['old']:9d} {stops['new']:9d} {int(cost['old'][-1]['timepoints']):10d} "
                  f"{int(cost['new'][-1]['timepoints']):10d}")
            old_figures = figures(bench, records["old"], vdd["old"])
            new_figures = figures(bench, records["new"], vdd["new"])
            for name in old_figures:
                moved = moved_beyond(name, old_figures[name], new_figures[name])
                worst = max(worst, moved)
                rows.append((f"{bench} {corner}", name, old_figures[name], new_figures[name], moved))
    ratio = total["new"] / total["old"]
    print(f"{'all':18s} {total['old']:10.0f} {total['new']:10.0f} {ratio:6.3f}")
    print()
    print(f"{'run':18s} {'figure':14s} {'old':>12s} {'new':>12s} {'moved/precision':>16s}")
    for run, name, old, new, moved in rows:
        print(f"{run:18s} {name:14s} {old:12.5f} {new:12.5f} {moved:16.2f}")
    print()
    print(f"cpu_ratio = {ratio:.4f}")
    print(f"largest_move = {worst:.3f}")
    verdict = "within" if worst <= 1.0 else "BEYOND"
    print(f"every figure {verdict} its precision; CPU ratio {ratio:.3f} against a target of {TARGET_RATIO}")
    return 0 if worst <= 1.0 else 1


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["profile"]:
        if len(argv) != 2:
            print("usage: python3 -m parlad.speed profile RUN_FOLDER", file=sys.stderr)
            return 2
        try:
            profile(argv[1])
        except (ms.MeasurementError, OSError, ValueError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0
    parser = argparse.ArgumentParser(description="whole-filter transient cost against a reference commit")
    parser.add_argument("--old", default=REFERENCE)
    parser.add_argument("--new", default="HEAD")
    parser.add_argument("--out", default="build/speed")
    args = parser.parse_args(argv)
    try:
        return side_by_side(args.old, args.new, args.out)
    except (ms.MeasurementError, subprocess.CalledProcessError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
