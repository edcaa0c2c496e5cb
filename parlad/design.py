# ============================================================================
# design.py: ladder prototype to integrator capacitor counts
# ============================================================================
"""Design of the Parlad band-pass from its LC ladder prototype.

Usage: python3 -m parlad.design [--json build/design.json]
"""
import argparse
import functools
import json
import math
import sys
from dataclasses import dataclass, field

import numpy as np

# ---------------------------------------------------------------- targets
FS = 4e6
F0 = 200e3
BANDWIDTH = 50e3
G_PROTOTYPE = math.sqrt(2.0)
KT_300 = 1.380649e-23 * 300.0
KT_HOT = 1.380649e-23 * 358.15

SIGNAL_PEAK_DIFF = 0.8            # 1.6 Vpp differential
KTC_BUDGET_V = 147e-6             # differential, to fs/2, at 85 C
TRIM_C0 = 38
TRIM_NOMINAL = 15
TRIM_BITS = 5
# The drawn INT1 adds wiring capacitance beside each input branch (about
# 11.5 fF between its left- and right-plate nets and 5 fF from the plates of
# the bits that are on), while the 133 fF beside its integrating capacitor
# takes part of the gain back. The extraction read 0.23 dB above the
# schematic at tt, so the input branch is drawn 10.3 fF (0.23 dB) short.
INPUT_WIRING = 10.3e-15
CAP_DENSITY = 1.5e-15             # F/um2, cap_cmim, for areas only


# ---------------------------------------------------------------- prototype
def band_edges(f0=F0, bandwidth=BANDWIDTH):
    """Edges with geometric centre f0 and difference bandwidth."""
    low = -bandwidth / 2 + math.sqrt(bandwidth ** 2 / 4 + f0 ** 2)
    return low, low + bandwidth


def prewarp(f, fs=FS):
    """Analog frequency (T = 1) that the bilinear transform maps onto f."""
    return 2.0 * math.tan(math.pi * f / fs)


def ladder(f0=F0, bandwidth=BANDWIDTH, fs=FS, tune=1.0):
    """Band-pass ladder elements for T = 1 and R = 1.

    tune scales the prototype centre, so the realised filter can be pre-tuned.
    """
    low, high = band_edges(f0 * tune, bandwidth * tune)
    w1, w2 = prewarp(low, fs), prewarp(high, fs)
    w0sq, band = w1 * w2, w2 - w1
    return {
        "C1": G_PROTOTYPE / band,
        "L1": band / (G_PROTOTYPE * w0sq),
        "L2": G_PROTOTYPE / band,
        "C2": band / (G_PROTOTYPE * w0sq),
    }


def ladder_response(elements, freqs, fs=FS, load_cap=0.0):
    """Vo/Vin of the doubly terminated ladder, seen through the bilinear map.

    load_cap adds a capacitor across RL, as the realised filter keeps one.
    """
    out = []
    for f in freqs:
        s = 2j * math.tan(math.pi * f / fs)
        y1 = s * elements["C1"] + 1 / (s * elements["L1"])
        z_series = 1 / (s * elements["C2"]) + s * elements["L2"]
        y_load = 1.0 + s * load_cap
        # nodal analysis at v1 and vo
        matrix = np.array([[1.0 + y1 + 1 / z_series, -1 / z_series],
                           [-1 / z_series, 1 / z_series + y_load]])
        v = np.linalg.solve(matrix, np.array([1.0, 0.0]))
        out.append(v[1])
    return np.array(out)


# ---------------------------------------------------------------- integrator equations
NODES = ["v1", "vx", "vo", "i1", "i2"]
INTEGRATORS = {
    "INT1": ("v1", "backward"),
    "INT2": ("vx", "backward"),
    "INT3": ("vo", "backward"),
    "INT4": ("i1", "forward"),
    "INT5": ("i2", "forward"),
}


@dataclass
class Branch:
    """One capacitor into an integrator's virtual ground.

    kind: unswitched, direct (transfers in the integrator's own phase, no delay),
    damping (direct, from the own output), delayed (samples in the other phase).
    sign: +1 or -1, the sign of its charge in the state equation.
    """
    source: str
    value: float
    kind: str
    sign: int


@dataclass
class Integrator:
    name: str
    feedback: float
    branches: list = field(default_factory=list)


def equations(elements, compensate_load=True):
    """The five integrators of the ladder with C_L and C_R added (T = R = 1)."""
    c1, l1, l2, c2 = elements["C1"], elements["L1"], elements["L2"], elements["C2"]
    c_r = 0.5
    c_l1, c_l2 = 0.25 / l1, 0.25 / l2
    c_load = c_l2 - c_r if compensate_load else c_l2
    return [
        Integrator("INT1", c1 - c_r + c_l1 + c2, [
            Branch("v1", 2 * c_r, "damping", -1),
            Branch("in", c_r, "direct", +1),
            Branch("in", c_r, "delayed", +1),
            Branch("i1", 0.5, "direct", -1),
            Branch("vx", c2, "unswitched", +1),
        ]),
        Integrator("INT2", c2 + c_l2, [
            Branch("v1", c2, "unswitched", +1),
            Branch("vo", c_l2, "unswitched", +1),
            Branch("i2", 0.5, "direct", -1),
        ]),
        Integrator("INT3", c_load, [
            Branch("vo", 2 * c_r, "damping", -1),
            Branch("vx", c_l2, "unswitched", +1),
            Branch("i2", 0.5, "direct", +1),
        ]),
        Integrator("INT4", 1.0, [Branch("v1", 2 / l1, "delayed", +1)]),
        Integrator("INT5", 1.0, [
            Branch("vx", 2 / l2, "delayed", +1),
            Branch("vo", 2 / l2, "delayed", -1),
        ]),
    ]


def system(integrators):
    """Matrices of (A0 + A1 z^-1) x = (b0 + b1 z^-1) u with x ordered as NODES."""
    size = len(NODES)
    a0, a1 = np.zeros((size, size)), np.zeros((size, size))
    b0, b1 = np.zeros(size), np.zeros(size)
    for row, integ in enumerate(integrators):
        own = NODES.index(INTEGRATORS[integ.name][0])
        assert own == row
        a0[row, own] += integ.feedback
        a1[row, own] -= integ.feedback
        for br in integ.branches:
            charge = br.sign * br.value
            if br.source == "in":
                if br.kind == "delayed":
                    b1[row] += charge
                else:
                    b0[row] += charge
                continue
            col = NODES.index(br.source)
            if br.kind == "unswitched":
                a0[row, col] -= charge
                a1[row, col] += charge
            elif br.kind in ("direct", "damping"):
                a0[row, col] -= charge
            elif br.kind == "delayed":
                a1[row, col] -= charge
            else:
                raise ValueError(br.kind)
    return a0, a1, b0, b1


def responses(integrators, freqs, fs=FS):
    """Every node's response to the sampled input at each frequency."""
    a0, a1, b0, b1 = system(integrators)
    out = []
    for f in freqs:
        zinv = np.exp(-2j * math.pi * f / fs)
        out.append(np.linalg.solve(a0 + a1 * zinv, b0 + b1 * zinv))
    return np.array(out)


def simulate(integrators, inputs, state=None):
    """Node values at the end of every phi1 for a sampled input sequence."""
    a0, a1, b0, b1 = system(integrators)
    x = np.zeros(len(NODES)) if state is None else np.asarray(state, dtype=float)
    previous = 0.0
    out = []
    for u in inputs:
        x = np.linalg.solve(a0, b0 * u + b1 * previous - a1 @ x)
        previous = u
        out.append(x.copy())
    return np.array(out)


def poles(integrators):
    a0, a1, _, _ = system(integrators)
    return np.linalg.eigvals(-np.linalg.solve(a0, a1))


def noise_gains(integrators, fs=FS, points=4001):
    """Mean-square output per unit charge variance into each integrator, 0 to fs/2."""
    a0, a1, _, _ = system(integrators)
    freqs = np.linspace(0, fs / 2, points)
    out = NODES.index("vo")
    gains = {}
    for row, integ in enumerate(integrators):
        drive = np.zeros(len(NODES))
        drive[row] = 1.0
        mags = []
        for f in freqs:
            zinv = np.exp(-2j * math.pi * f / fs)
            mags.append(abs(np.linalg.solve(a0 + a1 * zinv, drive)[out]) ** 2)
        gains[integ.name] = float(np.trapezoid(mags, freqs) / (fs / 2))
    return gains


# ---------------------------------------------------------------- figures of a response
def band_figures(freqs, gain):
    """Peak, -3 dB edges, geometric centre and 200 kHz gain of a magnitude curve."""
    mag = np.abs(gain)
    peak = mag.max()
    level = peak / math.sqrt(2)
    above = np.where(mag >= level)[0]
    first, last = above[0], above[-1]

    def cross(i, j):
        return freqs[i] + (level - mag[i]) * (freqs[j] - freqs[i]) / (mag[j] - mag[i])

    low = cross(first - 1, first)
    high = cross(last, last + 1)
    return {"peak": peak, "low": low, "high": high, "f0": math.sqrt(low * high),
            "bandwidth": high - low}


def tone_gain(integrators, f, node="vo"):
    return complex(responses(integrators, [f])[0][NODES.index(node)])


# ---------------------------------------------------------------- design steps
def compensated_check(fs=FS):
    """The five equations with both C_R compensated equal the bilinear ladder."""
    elements = ladder(fs=fs)
    freqs = np.linspace(150e3, 260e3, 22001)
    sc = responses(equations(elements, compensate_load=True), freqs, fs)[:, NODES.index("vo")]
    analog = ladder_response(elements, freqs, fs)
    sc_band, analog_band = band_figures(freqs, sc), band_figures(freqs, analog)
    gain_200 = 20 * math.log10(abs(sc[np.argmin(abs(freqs - F0))]) /
                               abs(analog[np.argmin(abs(freqs - F0))]))
    return {
        "gain_200k_error_db": gain_200,
        "low_edge_error": sc_band["low"] / analog_band["low"] - 1,
        "high_edge_error": sc_band["high"] / analog_band["high"] - 1,
        "sc_band": sc_band,
        "analog_band": analog_band,
    }


def pretune(fs=FS):
    """Prototype tuning factor that puts the uncompensated filter's centre on F0."""
    freqs = np.linspace(150e3, 260e3, 11001)

    def centre(tune):
        resp = responses(equations(ladder(fs=fs, tune=tune), False), freqs, fs)
        return band_figures(freqs, resp[:, NODES.index("vo")])["f0"]

    tune = 1.0
    for _ in range(8):
        tune *= F0 / centre(tune)
    return tune


def scale_nodes(integrators, factors):
    """Scale node voltages: a capacitor from node j into integrator i gets k_i / k_j."""
    owner = {INTEGRATORS[name][0]: name for name in INTEGRATORS}
    scaled = []
    for integ in integrators:
        k_i = factors[INTEGRATORS[integ.name][0]]
        new = Integrator(integ.name, integ.feedback)
        for br in integ.branches:
            k_j = 1.0 if br.source == "in" else factors[br.source]
            value = br.value if br.kind == "damping" else br.value * k_i / k_j
            new.branches.append(Branch(br.source, value, br.kind, br.sign))
        scaled.append(new)
    assert set(owner) == set(factors)
    return scaled


def equalise(integrators, fs=FS):
    """Scale every node to the output's peak, then set the input for 0 dB at F0."""
    freqs = np.linspace(1e3, fs / 2, 8000)
    freqs = np.union1d(freqs, np.linspace(150e3, 260e3, 2201))
    resp = np.abs(responses(integrators, freqs, fs))
    peaks = resp.max(axis=0)
    target = peaks[NODES.index("vo")]
    factors = {node: target / peaks[i] for i, node in enumerate(NODES)}
    scaled = scale_nodes(integrators, factors)
    gain = abs(tone_gain(scaled, F0))
    for integ in scaled:
        for br in integ.branches:
            if br.source == "in":
                br.value /= gain
    # the output node is then rescaled to unity peak at F0 as well
    return scaled, factors


def impedance_scale(integrators, unit, budget=KTC_BUDGET_V, kt=KT_HOT, fs=FS):
    """Capacitor scale of each integrator for the kT/C budget at least total capacitance.

    Each switched capacitor c into integrator i adds 2 kT c of charge variance a
    period in each half circuit. The differential output variance is twice a half's.
    """
    gains = noise_gains(integrators, fs)
    weight, area = {}, {}
    for integ in integrators:
        switched = sum(br.value for br in integ.branches if br.kind != "unswitched")
        weight[integ.name] = 2 * kt * switched * gains[integ.name] * 2
        area[integ.name] = integ.feedback + sum(br.value for br in integ.branches)
    # charge variance scales with s, gain^2 with 1/s^2, so noise ~ weight / s
    # minimise sum(area * s) with sum(weight / s) = budget^2: s ~ sqrt(weight / area)
    root = {n: math.sqrt(weight[n] / area[n]) for n in weight}
    total = sum(weight[n] / root[n] for n in weight)
    factor = total / budget ** 2
    scales = {n: root[n] * factor for n in root}
    # no capacitor may fall below one unit
    for integ in integrators:
        smallest = min([integ.feedback] + [br.value for br in integ.branches])
        scales[integ.name] = max(scales[integ.name], unit / smallest)
    return scales, gains


def apply_scales(integrators, scales):
    out = []
    for integ in integrators:
        s = scales[integ.name]
        out.append(Integrator(integ.name, integ.feedback * s,
                              [Branch(b.source, b.value * s, b.kind, b.sign) for b in integ.branches]))
    return out


def round_units(integrators, unit, trim_unit):
    """Whole units of the main capacitor, and of the trim LSB for the input branches."""
    counts, rounded = [], []
    for integ in integrators:
        entry = {"name": integ.name, "feedback": max(1, round(integ.feedback / unit)), "branches": []}
        new = Integrator(integ.name, entry["feedback"] * unit)
        for br in integ.branches:
            if br.source == "in":
                units = TRIM_C0 + TRIM_NOMINAL
                value = units * trim_unit + INPUT_WIRING
            else:
                units = max(1, round(br.value / unit))
                value = units * unit
            entry["branches"].append({"source": br.source, "kind": br.kind, "sign": br.sign,
                                      "units": units, "trim": br.source == "in"})
            new.branches.append(Branch(br.source, value, br.kind, br.sign))
        counts.append(entry)
        rounded.append(new)
    return rounded, counts


def trim_gain_db(code, c0=TRIM_C0, nominal=TRIM_NOMINAL):
    """Gain change of the input branch at code against the nominal code."""
    if not 0 <= code < 2 ** TRIM_BITS:
        raise ValueError(f"code {code} is outside 0 to {2 ** TRIM_BITS - 1}")
    return 20 * math.log10((c0 + code) / (c0 + nominal))


def trim_array_figures(c0=TRIM_C0, nominal=TRIM_NOMINAL):
    steps = [trim_gain_db(c + 1, c0, nominal) - trim_gain_db(c, c0, nominal)
             for c in range(2 ** TRIM_BITS - 1)]
    return {"span_low_db": trim_gain_db(0, c0, nominal),
            "span_high_db": trim_gain_db(2 ** TRIM_BITS - 1, c0, nominal),
            "step_max_db": max(steps)}


def trim_array_ok(c0, nominal):
    fig = trim_array_figures(c0, nominal)
    return fig["span_low_db"] <= -2.0 and fig["span_high_db"] >= 2.0 and fig["step_max_db"] <= 0.25


def ktc_noise(integrators, kt=KT_HOT, fs=FS):
    """Differential output kT/C noise (V rms) of switched capacitors, 0 to fs/2."""
    gains = noise_gains(integrators, fs)
    total = 0.0
    for integ in integrators:
        switched = sum(br.value for br in integ.branches if br.kind != "unswitched")
        total += 2 * kt * switched * gains[integ.name] * 2
    return math.sqrt(total)


def spreads(integrators):
    out = {}
    for integ in integrators:
        values = [integ.feedback] + [br.value for br in integ.branches]
        out[integ.name] = max(values) / min(values)
    return out


def total_capacitance(integrators):
    """Signal capacitance of both halves."""
    return 2 * sum(integ.feedback + sum(br.value for br in integ.branches) for integ in integrators)


@dataclass
class Design:
    tune: float
    elements: dict
    check: dict
    poles: list
    factors: dict
    scales: dict
    counts: list
    unit: float
    trim_unit: float
    ideal: dict
    rounded: dict
    ktc_v: float
    capacitance: float
    spreads: dict
    integrators: list


def figures(integrators, fs=FS):
    freqs = np.linspace(100e3, 400e3, 30001)
    resp = responses(integrators, freqs, fs)[:, NODES.index("vo")]
    band = band_figures(freqs, resp)
    g0 = abs(tone_gain(integrators, F0))
    return {"f0_hz": band["f0"], "bandwidth_hz": band["bandwidth"],
            "gain_db": 20 * math.log10(g0),
            "att100_db": 20 * math.log10(g0 / abs(tone_gain(integrators, 100e3))),
            "att400_db": 20 * math.log10(g0 / abs(tone_gain(integrators, 400e3)))}


@functools.lru_cache(maxsize=4)
def design(unit=50e-15, fs=FS):
    check = compensated_check(fs)
    tune = pretune(fs)
    elements = ladder(fs=fs, tune=tune)
    base = equations(elements, compensate_load=False)
    equalised, factors = equalise(base, fs)
    scales, _ = impedance_scale(equalised, unit)
    scaled = apply_scales(equalised, scales)
    branch = next(br.value for br in scaled[0].branches if br.source == "in")
    trim_unit = (branch - INPUT_WIRING) / (TRIM_C0 + TRIM_NOMINAL)
    rounded, counts = round_units(scaled, unit, trim_unit)
    return Design(
        tune=tune, elements=elements, check=check,
        poles=sorted(np.abs(poles(base)).tolist()), factors=factors, scales=scales,
        counts=counts, unit=unit, trim_unit=trim_unit,
        ideal=figures(scaled, fs), rounded=figures(rounded, fs),
        ktc_v=ktc_noise(rounded), capacitance=total_capacitance(rounded),
        spreads=spreads(rounded), integrators=rounded)


# ---------------------------------------------------------------- report
def report(d):
    lines = []
    lines.append("Ladder (T = R = 1, unpretuned)")
    for key, value in ladder().items():
        lines.append(f"  {key:4s} {value:10.4f}")
    c = d.check
    lines.append("Compensated equations against the bilinear ladder")
    lines.append(f"  200 kHz gain error   {c['gain_200k_error_db']:+.5f} dB")
    lines.append(f"  low edge error       {100 * c['low_edge_error']:+.5f} %")
    lines.append(f"  high edge error      {100 * c['high_edge_error']:+.5f} %")
    lines.append(f"Pre-tune factor        {d.tune:.5f}")
    lines.append("Pole radii             " + " ".join(f"{p:.4f}" for p in d.poles))
    lines.append(f"Main unit              {d.unit * 1e15:.1f} fF")
    lines.append(f"Trim LSB unit          {d.trim_unit * 1e15:.2f} fF")
    lines.append("Integrator  scale   feedback  branches (source kind sign units)         spread")
    for entry, integ in zip(d.counts, d.integrators):
        parts = ", ".join(f"{b['source']} {b['kind']} {'+' if b['sign'] > 0 else '-'} "
                          f"{b['units']}{' LSB' if b['trim'] else ''}" for b in entry["branches"])
        lines.append(f"  {entry['name']}  {d.scales[entry['name']]:8.3g} {entry['feedback']:6d}    "
                     f"{parts}   {d.spreads[entry['name']]:.0f}")
    lines.append("Figures           ideal        rounded")
    for key in d.ideal:
        lines.append(f"  {key:14s} {d.ideal[key]:12.4f} {d.rounded[key]:12.4f}")
    lines.append(f"kT/C noise at 85 C     {d.ktc_v * 1e6:.1f} uV rms differential")
    lines.append(f"Signal capacitance     {d.capacitance * 1e12:.1f} pF, both halves")
    t = trim_array_figures()
    lines.append(f"Trim array             {t['span_low_db']:+.2f} dB at 0, {t['span_high_db']:+.2f} dB at 31, "
                 f"largest step {t['step_max_db']:.3f} dB")
    return "\n".join(lines)


def to_json(d):
    return {"tune": d.tune, "unit_f": d.unit, "trim_unit_f": d.trim_unit, "counts": d.counts,
            "ideal": d.ideal, "rounded": d.rounded, "ktc_v": d.ktc_v,
            "capacitance_f": d.capacitance, "poles": d.poles}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Parlad capacitor design")
    parser.add_argument("--unit", type=float, default=50e-15)
    parser.add_argument("--json")
    args = parser.parse_args(argv)
    d = design(args.unit)
    print(report(d))
    if args.json:
        with open(args.json, "w") as handle:
            json.dump(to_json(d), handle, indent=1)
    return 0


if __name__ == "__main__":
    sys.exit(main())
