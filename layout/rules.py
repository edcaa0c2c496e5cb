# ============================================================================
# rules.py: latch-up tie distance and wide-metal spacing on a GDS
# ============================================================================
"""Usage: python3 layout/rules.py GDS [--top CELL]

Prints the worst figure of each rule as `name = value`:
lu_b_distance_um (largest distance from N+ outside NWell to a substrate tie,
limit 20) and LAYER_wide_space_margin_um (least space minus required space
beside a wide line; negative breaks the rule, inf when no wide line has a
neighbour within reach).
"""
import argparse
import math
import os
import re
import sys
from pathlib import Path

import gdstk
import numpy as np

# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------
LU_B_LIMIT = 20.0
REACH      = 5.0       # neighbours farther than this beyond the rule are not looked for
EPS        = 1e-3

# layer: (wide above, run above, space), checked in order, the strictest that applies wins
WIDE_RULES = {
    "Metal1":    [(0.30, 1.0, 0.22), (10.0, 10.0, 0.60)],
    "Metal2":    [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)],
    "Metal3":    [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)],
    "Metal4":    [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)],
    "Metal5":    [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)],
    "TopMetal2": [(5.0, 50.0, 5.0)],
}
LU_LAYERS = ("Activ", "pSD", "NWell")


# ----------------------------------------------------------------------------
# Kit layer numbers
# ----------------------------------------------------------------------------
def kit_layers(names):
    """GDS layer and datatype of each NAME.drawing, read from the kit's layer properties."""
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    try:
        text = path.read_text()
    except OSError as error:
        raise SystemExit(f"rules: cannot read the kit's layer file: {error}")
    found = dict(re.findall(r"<name>([\w]+)\.drawing</name>\s*<source>(\d+/\d+)</source>", text))
    missing = [name for name in names if name not in found]
    if missing:
        raise SystemExit(f"rules: {path} lacks {', '.join(missing)}")
    return {name: tuple(int(v) for v in found[name].split("/")) for name in names}


# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------
def read(path, top=None):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"rules: no GDS at {path}")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:  # gdstk raises plain errors on a damaged file
        raise SystemExit(f"rules: cannot read {path}: {error}")
    cells = library.top_level() if top is None else [c for c in library.cells if c.name == top]
    if len(cells) != 1:
        raise SystemExit(f"rules: {path} has {'no' if not cells else 'more than one'} top cell; name it with --top")
    return cells[0]


def shapes(cell, layer):
    polygons = cell.get_polygons(layer=layer[0], datatype=layer[1])
    return gdstk.boolean(polygons, [], "or") if polygons else []


def area(polygons):
    return sum(p.area() for p in polygons)


def opening(polygons, width):
    """The parts of the shapes wider than width."""
    shrunk = gdstk.offset(polygons, -(width / 2 + EPS), join="miter")
    return gdstk.offset(shrunk, width / 2 + EPS, join="miter") if shrunk else []


def edges(polygons):
    """Manhattan edges as rows (x0, y0, x1, y1, nx, ny) with the outward normal; others are left out."""
    rows = []
    for polygon in polygons:
        points = polygon.points
        if polygon.area() <= 0:
            continue
        # gdstk keeps counter-clockwise outlines, so the outside is on the right
        signed = 0.5 * np.sum(points[:, 0] * np.roll(points[:, 1], -1) - np.roll(points[:, 0], -1) * points[:, 1])
        sense = 1.0 if signed > 0 else -1.0
        for (x0, y0), (x1, y1) in zip(points, np.roll(points, -1, axis=0)):
            dx, dy = x1 - x0, y1 - y0
            if abs(dx) > EPS and abs(dy) > EPS:
                continue
            length = math.hypot(dx, dy)
            if length < EPS:
                continue
            rows.append((x0, y0, x1, y1, sense * dy / length, -sense * dx / length))
    return np.array(rows) if rows else np.zeros((0, 6))


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------
def lu_b_distance(cell, layers):
    activ, psd, nwell = (shapes(cell, layers[name]) for name in LU_LAYERS)
    substrate = gdstk.boolean(activ, nwell, "not") if nwell else activ
    nplus = gdstk.boolean(substrate, psd, "not") if psd else substrate
    ties = gdstk.boolean(substrate, psd, "and") if psd else []
    if area(nplus) < EPS ** 2:
        return 0.0
    if not ties:
        return math.inf

    def uncovered(distance):
        grown = gdstk.offset(ties, distance, join="round", tolerance=EPS) if distance > 0 else ties
        return area(gdstk.boolean(nplus, grown, "not")) > EPS ** 2

    low, high = 0.0, 1.0
    while uncovered(high):
        low, high = high, high * 2
        if high > 1e5:
            return math.inf
    while high - low > 0.005:
        middle = (low + high) / 2
        low, high = (middle, high) if uncovered(middle) else (low, middle)
    return high


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------
def facing(wide, metal, run_above):
    """(space, run) of every gap in front of an outer edge of a wide part whose parallel run exceeds run_above."""
    outer = []
    for row in edges(wide):
        x0, y0, x1, y1, nx, ny = row
        mx, my = (x0 + x1) / 2 + nx * 2 * EPS, (y0 + y1) / 2 + ny * 2 * EPS
        if not gdstk.inside([(mx, my)], metal)[0]:
            outer.append(row)
    others = edges(metal)
    found = []
    for x0, y0, x1, y1, nx, ny in outer:
        # the neighbour's edge looks back, so its normal is the opposite one
        back = others[(np.abs(others[:, 4] + nx) < EPS) & (np.abs(others[:, 5] + ny) < EPS)]
        if not len(back):
            continue
        if abs(nx) > 0.5:
            along0, along1 = sorted((y0, y1))
            low, high = np.minimum(back[:, 1], back[:, 3]), np.maximum(back[:, 1], back[:, 3])
            space = (back[:, 0] - x0) * nx
        else:
            along0, along1 = sorted((x0, x1))
            low, high = np.minimum(back[:, 0], back[:, 2]), np.maximum(back[:, 0], back[:, 2])
            space = (back[:, 1] - y0) * ny
        run = np.minimum(high, along1) - np.maximum(low, along0)
        keep = (space > EPS) & (space < REACH + 5.0) & (run > run_above + EPS)
        for s, start, stop in zip(space[keep], np.maximum(low, along0)[keep], np.minimum(high, along1)[keep]):
            # the gap must be empty, or the pair faces across metal
            middle = (start + stop) / 2
            point = (x0 + nx * s / 2, middle) if abs(nx) > 0.5 else (middle, y0 + ny * s / 2)
            if not gdstk.inside([point], metal)[0]:
                found.append((float(s), float(stop - start)))
    return found


def wide_space_margin(cell, layer, rules):
    metal = shapes(cell, layer)
    if not metal:
        return math.inf
    least = math.inf
    for width, run_above, space in rules:
        wide = opening(metal, width)
        if not wide:
            continue
        for gap, _ in facing(wide, metal, run_above):
            if gap <= space + REACH:
                least = min(least, gap - space)
    return least


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def measure(path, top=None):
    cell = read(path, top)
    layers = kit_layers(list(LU_LAYERS) + list(WIDE_RULES))
    figures = {"lu_b_distance_um": lu_b_distance(cell, layers)}
    for name, rules in WIDE_RULES.items():
        figures[f"{name.lower()}_wide_space_margin_um"] = wide_space_margin(cell, layers[name], rules)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--top")
    args = parser.parse_args(argv)
    figures = measure(args.gds, args.top)
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if math.isfinite(value) else f"{name} = inf")
    broken = figures["lu_b_distance_um"] > LU_B_LIMIT or any(
        value < 0 for name, value in figures.items() if name.endswith("margin_um"))
    print(f"rules_broken = {int(broken)}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
