#!/usr/bin/env python3
# ============================================================================
# plots.py: datasheet plots and results table from sign-off runs
# ============================================================================
"""Usage:
    python3 doc/plots.py --signoff build/signoff/parlad --layout build/layout/int1.gds --out doc/img --run "CI run of commit 1234567"
    python3 doc/plots.py --table results --signoff build/signoff/parlad --run "CI run of commit 1234567"

Any missing or garbled input exits non-zero with a message that names it.
"""
import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from parlad import design as dsg          # noqa: E402
from parlad import filterbench           # noqa: E402
from parlad import measure as ms         # noqa: E402
from parlad import post                  # noqa: E402
from parlad import spice                 # noqa: E402

COLOURS      = ["black", "tab:blue", "tab:orange", "tab:red", "tab:purple", "tab:brown"]
WIDTH_IN     = 8.0
DPI          = 100
PLOT_LOW     = 50e3
PLOT_HIGH    = 600e3
CENTRE       = 200e3
PASSBAND     = (160e3, 240e3)
STOPS        = (100e3, 400e3)
# The bench prints f0 to six digits, so a refit further off than this has
# left the sampling or the fit of parlad.post.
REFIT_TOLERANCE_KHZ = 0.01
THD_TOLERANCE_DB    = 0.05
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER  = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
# Rows with no transistor run yet, by the first word of their name
OTHER_VIEWS = {"model": "model", "logic": "RTL", "flow": "routed logic"}


class InputError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Sign-off output
# ----------------------------------------------------------------------------
def folder_name(where):
    """Run folder of an item: 'tt sample 1' is tt_sample_1, 'tt temp=85' is tt_temp_85."""
    return re.sub(r"[ =]", "_", where)


def run_folder(signoff, bench, where):
    path = Path(signoff) / "spec" / bench / folder_name(where)
    if not path.is_dir():
        raise InputError(f"{path} is missing")
    return path


def last_attempt(folder, wave):
    """The attempt whose record the bench read: retries stop at the first run that completes."""
    attempts = [p for p in Path(folder).glob("attempt*") if re.fullmatch(r"attempt\d+", p.name)]
    if not attempts:
        raise InputError(f"{folder} holds no attempt folder")
    path = max(attempts, key=lambda p: int(p.name[len("attempt"):])) / wave
    if not path.is_file():
        raise InputError(f"{path} is missing")
    return path


def printed(path, name):
    """A 'name = value' figure from a bench's log."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing")
    try:
        return spice.figure(path.read_text(), name)
    except spice.SimulationError as error:
        raise InputError(f"{path}: {error}")


def corner_supply(folder):
    path = Path(folder) / "header.spice"
    if not path.is_file():
        raise InputError(f"{path} is missing")
    try:
        found = filterbench.supplies(path.read_text())
    except ms.MeasurementError as error:
        raise InputError(f"{path}: {error}")
    if "vdd" not in found:
        raise InputError(f"{path} sets no vdd")
    return found["vdd"]


def load_config(path):
    """Corners and rows of a sign-off configuration, the included limits first."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: {error}")
    corners, rows = [], []
    if "include" in data:
        included = load_config(path.resolve().parent.parent / data["include"])
        corners, rows = included["corners"], included["rows"]
    corners = corners + [corner["name"] for corner in data.get("corner", [])]
    rows = rows + data.get("spec", [])
    return {"name": data.get("name", path.stem), "corners": corners, "rows": rows}


def row_by_name(config, name):
    for row in config["rows"]:
        if row["name"] == name:
            return row
    raise InputError(f"configuration {config['name']} has no row {name}")


# ----------------------------------------------------------------------------
# Response
# ----------------------------------------------------------------------------
def fitted_response(folder):
    """Numerator and denominator of the response fitted from one record, as parlad.post fits it."""
    wave = last_attempt(folder, "response.txt")
    vdd = corner_supply(folder)
    history = max(post.FIT_TAPS, post.CHECK_TAPS)
    try:
        time, data, instants = post.sampled(wave, 5, vdd, post.RESPONSE_START - history * post.PERIOD,
                                            post.RESPONSE_SAMPLES + history)
        vin = ms.sample(time, data[0], instants)
        vout = ms.sample(time, data[1], instants[history:])
        b, a, _, _ = ms.structured_fit(vin, vout, post.design_pole_pairs(), taps=post.FIT_TAPS, drift=post.FIT_DRIFT)
        f0 = ms.band_centre(b, a, post.RATE)[0] / 1e3
    except ms.MeasurementError as error:
        raise InputError(f"{wave}: {error}")

    bench_f0 = printed(Path(folder) / "command.log", "f0_khz")
    if abs(f0 - bench_f0) > REFIT_TOLERANCE_KHZ:
        raise InputError(f"{wave}: the refit gives {f0:.3f} kHz, the bench printed {bench_f0:.3f} kHz")
    return b, a


def plot_response(signoff, config, path, run):
    attenuation = row_by_name(config, "att100")["min"]
    fits = {corner: fitted_response(run_folder(signoff, "response", corner)) for corner in config["corners"]}
    plt = pyplot()

    freqs = np.geomspace(PLOT_LOW, PLOT_HIGH, 600)
    band = np.linspace(*PASSBAND, 400)
    figure, (axes, detail) = plt.subplots(1, 2, figsize=(WIDTH_IN, 4.2), dpi=DPI,
                                          gridspec_kw={"width_ratios": [3, 2]})
    centre_db = None
    for index, (corner, (b, a)) in enumerate(fits.items()):
        colour = COLOURS[index % len(COLOURS)]
        width = 1.2 if index == 0 else 0.9
        axes.plot(freqs / 1e3, 20 * np.log10(np.abs(ms.evaluate(b, a, freqs, post.RATE))), color=colour, lw=width,
                  label=corner)
        detail.plot(band / 1e3, 20 * np.log10(np.abs(ms.evaluate(b, a, band, post.RATE))), color=colour, lw=width)
        if index == 0:
            centre_db = 20 * math.log10(abs(ms.evaluate(b, a, [CENTRE], post.RATE)[0]))

    # stop-band limits, below the centre-band gain of the first corner
    axes.axvline(CENTRE / 1e3, color="grey", ls="--", lw=0.8)
    for stop in STOPS:
        axes.plot([stop / 1e3], [centre_db - attenuation], marker="v", color="tab:green", ms=8, ls="none")
        axes.axvline(stop / 1e3, color="tab:green", ls=":", lw=0.8)
    axes.plot([], [], marker="v", color="tab:green", ls="none", label=f"{attenuation:g} dB below centre")
    axes.set_xscale("log")
    axes.set_xticks([50, 100, 200, 300, 400, 600], labels=["50", "100", "200", "300", "400", "600"])
    axes.set_xticks([], minor=True)
    axes.set_xlim(PLOT_LOW / 1e3, PLOT_HIGH / 1e3)
    axes.set_ylim(-60, 5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("gain (dB)")
    axes.grid(True, which="both", lw=0.3)
    axes.legend(loc="lower center", fontsize=8, ncol=2)
    axes.set_title("Fitted response, response bench, code 15", fontsize=10)

    detail.axvline(CENTRE / 1e3, color="grey", ls="--", lw=0.8)
    detail.set_xlim(PASSBAND[0] / 1e3, PASSBAND[1] / 1e3)
    detail.set_ylim(-4, 1)
    detail.set_xlabel("frequency (kHz)")
    detail.grid(True, lw=0.3)
    detail.set_title("Passband", fontsize=10)
    finish(figure, path, run)


# ----------------------------------------------------------------------------
# Trim array
# ----------------------------------------------------------------------------
TRIM_FIGURES = ["span_low_db", "span_high_db", "step_max_db", "step_min_db"]


def trim_figures(signoff, corner):
    log = run_folder(signoff, "trimarray", corner) / "run.log"
    return {name: printed(log, name) for name in TRIM_FIGURES}


def plot_trim(signoff, config, path, run):
    low = row_by_name(config, "trim_low")["max"]
    high = row_by_name(config, "trim_high")["min"]
    step = row_by_name(config, "trim_step")["max"]
    codes = np.arange(2 ** dsg.TRIM_BITS)
    designed = np.array([dsg.trim_gain_db(code) for code in codes])
    measured = {corner: trim_figures(signoff, corner) for corner in config["corners"]}
    plt = pyplot()

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(WIDTH_IN, 5.6), dpi=DPI, sharex=True,
                                          gridspec_kw={"height_ratios": [3, 2]})
    upper.plot(codes, designed, color="grey", marker=".", lw=0.8, label="designed, 38 + code LSB")
    for index, (corner, figures) in enumerate(measured.items()):
        upper.plot([0, dsg.TRIM_NOMINAL, codes[-1]], [figures["span_low_db"], 0.0, figures["span_high_db"]],
                   color=COLOURS[index % len(COLOURS)], marker="o", ms=4, ls="none", label=corner)
    upper.axhline(low, color="tab:green", ls=":", lw=0.9)
    upper.axhline(high, color="tab:green", ls=":", lw=0.9, label=f"span limits {low:+g} and {high:+g} dB")
    upper.set_ylabel("gain change (dB)")
    upper.grid(True, lw=0.3)
    upper.legend(fontsize=8, loc="upper left")
    upper.set_title("Gain change from code 15, trimarray bench", fontsize=10)

    # The bench prints only its largest and smallest step, so they are drawn
    # at the first and last step, where the designed steps have their extremes.
    lower.plot(codes[:-1] + 0.5, np.diff(designed), color="grey", marker=".", lw=0.8, label="designed")
    for index, figures in enumerate(measured.values()):
        lower.plot([codes[0] + 0.5, codes[-1] - 0.5], [figures["step_max_db"], figures["step_min_db"]],
                   color=COLOURS[index % len(COLOURS)], marker="o", ms=4, ls="none",
                   label="largest and smallest, bench" if index == 0 else None)
    lower.axhline(step, color="tab:green", ls=":", lw=0.9, label=f"step limit {step:g} dB")
    lower.set_ylim(0, step * 1.2)
    lower.set_xlabel("code")
    lower.set_ylabel("step (dB)")
    lower.grid(True, lw=0.3)
    lower.legend(fontsize=8, loc="lower left")
    finish(figure, path, run)


# ----------------------------------------------------------------------------
# THD
# ----------------------------------------------------------------------------
def thd_reading(folder):
    """Differential output, reading samples and harmonic levels of the THD bench, as parlad.post reads them."""
    wave = last_attempt(folder, "thd.txt")
    vdd = corner_supply(folder)
    try:
        time, data, instants = post.sampled(wave, 3, vdd, post.THD_START - 10 * post.PERIOD, post.THD_SAMPLES + 10)
        vout = ms.sample(time, data[1], instants)
        a = ms.tone_denominator(vout, [CENTRE * h for h in range(1, post.THD_FIT_HARMONICS + 1)], post.RATE)
        harmonics = [CENTRE * h for h in range(1, int(post.RATE / 2 // CENTRE) + 1) if CENTRE * h < post.RATE / 2]
        amplitudes = np.abs(ms.steady_tones(vout, harmonics, post.RATE, a, post.THD_SAMPLES))
        thd_db = ms.thd_steady(vout, CENTRE, post.RATE, a, post.THD_SAMPLES)
    except ms.MeasurementError as error:
        raise InputError(f"{wave}: {error}")

    levels = 20 * np.log10(amplitudes[1:] / amplitudes[0])
    bench_thd = printed(Path(folder) / "command.log", "thd_db")
    if abs(thd_db - bench_thd) > THD_TOLERANCE_DB:
        raise InputError(f"{wave}: the reading gives {thd_db:.2f} dB, the bench printed {bench_thd:.2f} dB")
    window = (time >= instants[-post.THD_SAMPLES]) & (time <= instants[-1])
    return {"time": time[window], "vout": data[1][window], "instants": instants[-post.THD_SAMPLES:],
            "samples": vout[-post.THD_SAMPLES:], "orders": np.arange(2, len(amplitudes) + 1),
            "levels": levels, "thd_db": thd_db}


def read_spectrum(path):
    """Two columns, frequency in Hz and level in dB; '#' starts a comment, a first line of names is skipped."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#")[0].replace(",", " ").split()
        if not text:
            continue
        try:
            values = [float(item) for item in text]
        except ValueError:
            if not rows and number == 1:
                continue
            raise InputError(f"{path}:{number}: not a number row: {line[:60]!r}")
        if len(values) != 2 or not all(math.isfinite(v) for v in values):
            raise InputError(f"{path}:{number}: expected a frequency and a level")
        rows.append(values)
    if len(rows) < 16:
        raise InputError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise InputError(f"{path}: frequency does not increase")
    return data[:, 0], data[:, 1]


def plot_thd(signoff, config, path, run, spectrum=None):
    limit = row_by_name(config, "thd")["max"]
    if spectrum is not None:
        freqs, levels = read_spectrum(spectrum)
        plt = pyplot()
        figure, axes = plt.subplots(figsize=(WIDTH_IN, 4.0), dpi=DPI)
        axes.plot(freqs / 1e3, levels, color="black", lw=0.7)
        axes.set_xlabel("frequency (kHz)")
        axes.set_ylabel("level (dB)")
        axes.grid(True, lw=0.3)
        axes.set_title(f"Output spectrum of the real-number model, {Path(spectrum).name}", fontsize=10)
        finish(figure, path, run)
        return

    reading = thd_reading(run_folder(signoff, "thd", "tt"))
    plt = pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(WIDTH_IN, 5.6), dpi=DPI,
                                          gridspec_kw={"height_ratios": [3, 2]})
    upper.plot(reading["time"] * 1e6, reading["vout"], color="grey", lw=0.6, label="differential output")
    upper.plot(reading["instants"] * 1e6, reading["samples"], color="black", marker="o", ms=3, ls="none",
               label="samples read, end of phi1")
    upper.set_xlabel("time (us)")
    upper.set_ylabel("output (V)")
    upper.grid(True, lw=0.3)
    upper.legend(fontsize=8, loc="upper right")
    upper.set_title(f"THD bench at tt, 200 kHz, one period from {post.THD_START * 1e6:g} us", fontsize=10)

    floor = -160
    lower.vlines(reading["orders"], floor, reading["levels"], color="tab:blue", lw=2)
    lower.plot(reading["orders"], reading["levels"], color="tab:blue", marker="o", ms=4, ls="none")
    lower.axhline(limit, color="tab:green", ls=":", lw=0.9, label=f"THD limit {limit:g} dB")
    lower.set_ylim(floor, 0)
    lower.set_xlabel("harmonic order")
    lower.set_ylabel("level (dBc)")
    lower.set_xticks(reading["orders"])
    lower.grid(True, lw=0.3)
    lower.legend(fontsize=8, loc="upper right", title=f"THD {reading['thd_db']:.1f} dB", title_fontsize=8)
    finish(figure, path, run)


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
def render_layout(gds, path):
    gds = Path(gds)
    if not gds.is_file():
        raise InputError(f"{gds} is missing")
    try:
        import klayout.db as kdb
        import klayout.lay as klay
    except ImportError:
        # Only the kit's Python may have KLayout; the plot is made there.
        python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
        if Path(python).resolve() == Path(sys.executable).resolve():
            raise InputError(f"{python} has no klayout module")
        argv = [python, __file__, "--only", "layout", "--layout", str(gds), "--out", str(Path(path).parent)]
        if subprocess.run(argv).returncode != 0:
            raise InputError(f"the layout plot failed under {python}")
        return

    view = klay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    cell = view.active_cellview().cell
    if cell is None or cell.bbox().empty():
        raise InputError(f"{gds} holds no drawn top cell")
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if properties.is_file():
        view.load_layer_props(str(properties))
    view.max_hier()
    box = cell.dbbox().enlarged(5.0, 5.0)
    width = int(WIDTH_IN * DPI)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(str(path), width, height, 0, 0, 0, box, False)


def pyplot():
    # CI installs no matplotlib, so it is loaded only where a plot is drawn
    # and the readers stay testable without it.
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def finish(figure, path, run):
    if run:
        figure.text(0.99, 0.005, run, ha="right", va="bottom", fontsize=7, color="grey")
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt = pyplot()
    plt.close(figure)


# ----------------------------------------------------------------------------
# Results table
# ----------------------------------------------------------------------------
def read_values(path):
    """Items of values.csv as (row, where, value, unit, netlist)."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or [cell.strip() for cell in lines[0]] != VALUES_HEADER:
        raise InputError(f"{path}: the first line is not {','.join(VALUES_HEADER)}")
    items = []
    for number, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise InputError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        row, where, value, unit, netlist = (field.strip() for field in fields)
        try:
            number_value = float(value)
        except ValueError:
            raise InputError(f"{path}:{number}: {value!r} is not a number")
        if not math.isfinite(number_value) or not row or not where:
            raise InputError(f"{path}:{number}: incomplete item")
        items.append({"row": row, "where": where, "value": number_value, "unit": unit, "netlist": netlist})
    if not items:
        raise InputError(f"{path} holds no item")
    return items


def read_summary(path):
    """Rows of table.md keyed by their description: worst, where and status as signoff judged them."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    cells = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines]
    if len(cells) < 3 or cells[0] != TABLE_HEADER:
        raise InputError(f"{path}: the header is not {' | '.join(TABLE_HEADER)}")
    summary = {}
    for number, row in enumerate(cells[2:], 3):
        if len(row) != len(TABLE_HEADER):
            raise InputError(f"{path}:{number}: {len(row)} cells, expected {len(TABLE_HEADER)}")
        summary[row[0]] = dict(zip(TABLE_HEADER, row))
    return summary


def read_pending(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing")
    pending = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            pending[key] = reason.strip()
    return pending


def number_text(value):
    if abs(value) >= 1:
        return f"{value:.2f}".rstrip("0").rstrip(".")
    return f"{value:.3g}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def typical_text(items, unit):
    """The figure at tt, or the span over the mismatch samples."""
    for item in items:
        if item["where"] == "tt":
            return f"{number_text(item['value'])}{unit}"
        if item["where"].startswith("tt temp="):
            return f"{number_text(item['value'])}{unit} ({item['where'][len('tt temp='):]} C)"
    samples = [item["value"] for item in items if " sample " in item["where"]]
    if samples:
        return f"{number_text(min(samples))} to {number_text(max(samples))}{unit} ({len(samples)} samples)"
    return ""


def view_text(signoff, row, items):
    prefix = row["name"].split("_")[0]
    if prefix in OTHER_VIEWS:
        return OTHER_VIEWS[prefix]
    if not items:
        return ""
    if items[0]["netlist"] == "layout":
        return "extracted"
    # signoff labels the items of a models configuration as schematic, but
    # the cell netlist of a bench that lists a drawn block holds its extraction
    bench = row["figure"].split(".")[0]
    cells = Path(signoff) / "spec" / bench / folder_name(items[0]["where"]) / "cells.spice"
    if cells.is_file():
        drawn = re.findall(r"(?m)^\*\s*(\w+), extracted", cells.read_text()[:4000])
        if drawn:
            return f"{items[0]['netlist']}, {', '.join(name.upper() for name in drawn)} extracted"
    return items[0]["netlist"]


def status_text(summary_row, pending_reason):
    status = summary_row["Status"] if summary_row else ""
    if pending_reason is not None and status in ("", "not measured"):
        return "pending"
    return re.sub(r" on the (schematic|layout)", "", status) or "not run"


def table_rows(signoff, config_path):
    signoff = Path(signoff)
    config = load_config(config_path)
    values = read_values(signoff / "spec" / "values.csv")
    summary = read_summary(signoff / "spec" / "table.md")
    pending = read_pending(ROOT / "signoff" / "pending")
    rows = []
    for row in config["rows"]:
        items = [item for item in values if item["row"] == row["name"]]
        judged = summary.get(row.get("about", ""))
        reason = pending.get(f"{config['name']}:spec:{row['name']}")
        unit = f" {row['unit']}" if row.get("unit") else ""
        worst = ""
        if judged and judged["Worst"]:
            worst = f"{number_text(float(judged['Worst']))}{unit} ({judged['Where']})"
        rows.append({
            "name": row["name"],
            "about": row.get("about", ""),
            "limit": limit_text(row),
            "typical": typical_text(items, unit),
            "worst": worst,
            "view": view_text(signoff, row, items),
            "bench": row["figure"].split(".")[0],
            "status": status_text(judged, reason),
            "reason": reason,
        })
    return rows


def list_table(header, widths, rows):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(w) for w in widths)}", ""]
    for cells in [header] + rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return "\n".join(lines)


def results_table(signoff, config_path, run):
    rows = table_rows(signoff, config_path)
    header = ["Row", "Parameter", "Limit", "Typical", "Worst", "View", "Bench", "Status"]
    body = [[r["name"], r["about"], r["limit"], r["typical"], r["worst"], r["view"], r["bench"], r["status"]]
            for r in rows]
    text = [f"The figures below were printed by ``signoff run signoff/{Path(config_path).name}`` in the {run}.", "",
            list_table(header, [9, 30, 10, 10, 12, 10, 8, 11], body)]
    return "\n".join(text) + "\n"


def pending_table(signoff, config_path):
    rows = [[r["name"], r["reason"]] for r in table_rows(signoff, config_path) if r["reason"]]
    if not rows:
        return "No row of this configuration stands in ``signoff/pending``.\n"
    text = ["The rows below stand in ``signoff/pending`` with the reasons given there.", "",
            list_table(["Row", "Reason"], [20, 80], rows)]
    return "\n".join(text) + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
PLOTS = ["response", "trim", "thd", "layout"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots and results table from sign-off runs")
    parser.add_argument("--signoff", help="run folder of one configuration, such as build/signoff/parlad")
    parser.add_argument("--config", help="its configuration (default signoff/NAME.toml by the folder's name)")
    parser.add_argument("--layout", help="GDS of the drawn INT1")
    parser.add_argument("--out", default="doc/img")
    parser.add_argument("--only", choices=PLOTS, action="append", help="make only these plots")
    parser.add_argument("--model-spectrum", help="long spectrum of the real-number model for thd.png")
    parser.add_argument("--run", required=True, help="name of the run that made the figures, printed on each plot")
    parser.add_argument("--table", choices=["results", "pending"],
                        help="print the results or the pending rows in reStructuredText and draw nothing")
    args = parser.parse_args(argv)

    try:
        wanted = args.only or PLOTS
        needs_signoff = args.table or any(name != "layout" for name in wanted)
        if needs_signoff and not args.signoff:
            raise InputError("--signoff is required")
        config = Path(args.config) if args.config else ROOT / "signoff" / f"{Path(args.signoff or '').name}.toml"
        if args.table == "results":
            print(results_table(args.signoff, config, args.run), end="")
            return 0
        if args.table == "pending":
            print(pending_table(args.signoff, config), end="")
            return 0

        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        limits = load_config(config) if needs_signoff else None
        if "response" in wanted:
            plot_response(args.signoff, limits, out / "response.png", args.run)
        if "trim" in wanted:
            plot_trim(args.signoff, limits, out / "trim.png", args.run)
        if "thd" in wanted:
            plot_thd(args.signoff, limits, out / "thd.png", args.run, args.model_spectrum)
        if "layout" in wanted:
            if not args.layout:
                raise InputError("--layout is required for the layout plot")
            render_layout(args.layout, out / "int1_layout.png")
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except ImportError as error:
        print(f"error: {error.name} is needed to draw the plots", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
