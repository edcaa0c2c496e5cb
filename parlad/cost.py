# ============================================================================
# cost.py: CPU and stops of every whole-filter transient of a sign-off run
# ============================================================================
"""Usage: python3 -m parlad.cost [RUN_FOLDER]

Prints, for each whole-filter bench and corner of a `signoff run` (default
build/signoff/parlad), the CPU seconds of its transients as the bench
printed them (stopped attempts included) and the number of stops. A bench
folder without its figures, or a line that is not read, is an error.
"""
import re
import sys
from pathlib import Path

WHOLE_FILTER = ("trim", "response", "thd")
# Figures that each whole-filter bench prints about its own cost: the CPU of
# all its transients, stopped attempts included, and the stops of each kind
# of run. The trim bench prints the number of its transients as well, and at
# tt the same figures of its shifted case under the prefix shift_.
CPU = "cpu_s"
STOPS = {"trim": ("pick_retries", "verify_retries", "hold_retries"),
         "response": ("retries",), "thd": ("retries",)}
RUNS = {"trim": "runs"}
SHIFTED = "shift_"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class CostError(Exception):
    pass


def read_figures(log):
    """name = value lines of a bench's command log."""
    found = {}
    for line in Path(log).read_text().splitlines():
        m = FIGURE.match(line.strip())
        if m:
            try:
                found[m.group(1)] = float(m.group(2))
            except ValueError:
                raise CostError(f"{log}: '{line.strip()}' is not a number")
    return found


def runs(folder):
    """(bench, corner, cpu_s, stops, transients) of every whole-filter run under a sign-off folder."""
    rows = []
    for bench in WHOLE_FILTER:
        logs = sorted(Path(folder).glob(f"spec/{bench}/*/command.log"))
        if not logs:
            raise CostError(f"no run of {bench} under {folder}/spec")
        for log in logs:
            figures = read_figures(log)
            names = (CPU, *STOPS[bench]) + ((RUNS[bench],) if bench in RUNS else ())
            cases = [("", bench)] + ([(SHIFTED, f"{bench} shifted")] if SHIFTED + CPU in figures else [])
            for prefix, label in cases:
                missing = [prefix + name for name in names if prefix + name not in figures]
                if missing:
                    raise CostError(f"{log} does not print {', '.join(missing)}")
                rows.append((label, log.parent.name, figures[prefix + CPU],
                             int(sum(figures[prefix + n] for n in STOPS[bench])),
                             int(figures[prefix + RUNS[bench]]) if bench in RUNS else 1))
    return rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else "build/signoff/parlad")
    try:
        rows = runs(folder)
    except (CostError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{'bench':13s} {'corner':15s} {'runs':>4s} {'cpu_s':>8s} {'stops':>5s}")
    for bench, corner, cpu, stops, count in rows:
        print(f"{bench:13s} {corner:15s} {count:4d} {cpu:8.0f} {stops:5d}")
    print(f"{'all':29s} {sum(r[4] for r in rows):4d} {sum(r[2] for r in rows):8.0f} {sum(r[3] for r in rows):5d}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
