# ============================================================================
# noise.py: output noise and dynamic range estimate
# ============================================================================
"""Command bench: estimated output noise to fs/2 and dynamic range.

ngspice has no periodic noise analysis and its devices are silent in a
transient, so this is an estimate:
  kT/C  every switched capacitor leaves kT C of charge variance in each of
        its two phases, weighted by the noise gain of its integrator;
  OTA   each OTA's .noise in each phase is integrated over its whole
        closed-loop bandwidth, because sampling folds all of it below fs/2.
        The sample v at the end of the phase is one injection into the
        z-domain model of the filter: the charge that the capacitors leaving
        the summing node take off its island (C beta v, and C (beta - 1) v
        on a damping capacitor), which moves the integrator's output from the
        next period on, and at the end of phi1 the output itself as every
        other integrator reads it in that instant, and as the output sample.
"""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from parlad import design as dsg
from parlad import loops
from parlad import measure as ms
from parlad import sizing
from parlad import spice

BOLTZMANN = 1.380649e-23
SIGNAL_PEAK = 0.8
CAP_SCALE = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}

NOISE_ANALYSIS = """
Vnin nin 0 dc 0 ac 1
Rnin nin 0 1G
.control
noise v(outp,outn) Vnin dec 20 1k 20g
setplot noise2
let total = onoise_total
print total
echo "onoise_total = $&total"
.endc
"""


def ktc_square(kt, switched, gains, scale=1.0):
    """Output variance of kT/C: two phases a half, two halves to the differential output."""
    for name in switched:
        if not (switched[name] >= 0 and gains[name] >= 0 and kt > 0):
            raise ms.MeasurementError(f"{name}: capacitance, noise gain or kT out of range")
    return sum(2 * kt * switched[name] * scale * gains[name] * 2 for name in switched)


def island_charge(beta, leaving, damping):
    """Charge a volt of OTA output noise that the capacitors leaving the summing node take off its island.

    leaving: capacitance whose left plate sits on a quiet node, which leaves
    with C beta v; damping: capacitance whose left plate sits on the OTA's
    own output, which leaves with C (beta - 1) v.
    """
    if not (0 < beta <= 1 and leaving >= 0 and damping >= 0):
        raise ms.MeasurementError(f"feedback factor {beta} or capacitance {leaving}, {damping} out of range")
    return beta * leaving - (1 - beta) * damping


def injection_gain(a0, a1, row, island, output, read=True, direct=0.0, fs=dsg.FS, points=4001):
    """Mean-square output, 0 to fs/2, for a white OTA noise sample of unit variance.

    a0, a1: the filter as (A0 + A1 z^-1) x = drive, in charge; row: the
    node of the noisy OTA. The island charge acts on its own integrator one
    period later. With read, every other integrator reads the noisy node in
    the instant of the sample through its coefficients of that node; direct
    weighs the output sample itself.
    """
    a0, a1 = np.asarray(a0, dtype=float), np.asarray(a1, dtype=float)
    if not (np.all(np.isfinite(a0)) and np.all(np.isfinite(a1)) and math.isfinite(island)):
        raise ms.MeasurementError("the filter's matrices or the island charge are not finite")
    freqs = np.linspace(0, fs / 2, points)
    squares = np.empty(points)
    for k, f in enumerate(freqs):
        zinv = np.exp(-2j * math.pi * f / fs)
        drive = -(a0[:, row] + a1[:, row] * zinv) if read else np.zeros(len(a0), dtype=complex)
        drive[row] = island * zinv
        response = np.linalg.solve(a0 + a1 * zinv, drive)[output] + direct
        squares[k] = abs(response) ** 2
    return float(np.trapezoid(squares, freqs) / (fs / 2))


def phase_caps(integrator, phase):
    """(leaving, damping) capacitance of one integrator at the end of a phase.

    Direct and damping branches leave the summing node at the end of phi1,
    delayed branches at the end of phi2; unswitched ones never leave.
    """
    kinds = {"p1": ("direct",), "p2": ("delayed",)}[phase]
    leaving = sum(br.value for br in integrator.branches if br.kind in kinds)
    damping = sum(br.value for br in integrator.branches if br.kind == "damping") if phase == "p1" else 0.0
    return leaving, damping


def ota_square(sigma, gain):
    """Output variance of one OTA's noise sigma in one phase."""
    if not (sigma >= 0 and gain >= 0 and math.isfinite(gain)):
        raise ms.MeasurementError(f"OTA noise {sigma} or noise gain {gain} out of range")
    return sigma ** 2 * gain


def switched_capacitance(circuits="circuits"):
    """Switched capacitance a half of each integrator and the total signal capacitance."""
    per, total = {}, 0.0
    for name in dsg.INTEGRATORS:
        _, caps, _ = sizing.read(Path(circuits) / f"{name.lower()}.spice")
        half = [(c, a, b, v) for c, a, b, v in caps if c.upper().endswith("P")]
        per[name] = sum(v for c, a, b, v in half if "sumn" not in (a, b))
        total += 2 * sum(v for *_, v in half)
    return per, total


def cap_corner(header):
    """The capacitor corner (typ, wcs or bcs) that the corner's header loads."""
    found = re.findall(r"(?mi)^\.lib\s+\S*cornerCAP\.lib\s+cap_(typ|wcs|bcs)\b", header)
    if len(found) != 1:
        raise ValueError("the corner's header loads no single capacitor corner")
    return found[0]


def main():
    folder, header, netlist = loops.signoff_inputs()
    temp = float(os.environ["SIGNOFF_TEMP"])
    scale = CAP_SCALE[cap_corner(header)]
    kt = BOLTZMANN * (temp + 273.15)

    d = dsg.design()
    integrators = [dsg.Integrator(i.name, i.feedback * scale,
                                  [dsg.Branch(b.source, b.value * scale, b.kind, b.sign) for b in i.branches])
                   for i in d.integrators]
    gains = dsg.noise_gains(integrators)
    switched, total_cap = switched_capacitance()

    ktc_sq = ktc_square(kt, switched, gains, scale)

    # ---------------------------------------------------------------- one injection an OTA and phase
    # Every branch samples at the end of phi1, as does the next stage, so
    # only that phase's sample is read; a phi2 sample acts through its island.
    a0, a1, _, _ = dsg.system(integrators)
    by_name = {integ.name: integ for integ in integrators}
    output = dsg.NODES.index("vo")
    ota_sq = 0.0
    try:
        for (name, phase), net in loops.networks().items():
            deck = loops.network_deck(name, phase, net, header, netlist, NOISE_ANALYSIS)
            log = loops.run_deck(folder, f"{name.lower()}_{phase}", deck)
            sigma = loops.figure(log, "onoise_total")
            beta = net["cf"] / (net["cf"] + net["cin"] + sizing.OTA_INPUT_CAP)
            row = dsg.NODES.index(dsg.INTEGRATORS[name][0])
            first = phase == "p1"
            island = island_charge(beta, *phase_caps(by_name[name], phase))
            gain = injection_gain(a0, a1, row, island, output, read=first,
                                  direct=1.0 if first and row == output else 0.0)
            share = ota_square(sigma, gain)
            ota_sq += share
            print(f"{name.lower()}_{phase}_out_uv = {sigma * 1e6:.4g}")
            print(f"{name.lower()}_{phase}_share_uv = {math.sqrt(share) * 1e6:.4g}")
        parts = {"ktc": math.sqrt(ktc_sq), "ota": math.sqrt(ota_sq)}
        total = ms.noise_total(parts)
        dr = ms.dynamic_range_db(SIGNAL_PEAK, total)
    except Exception as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    spice.print_figures({"ktc_uv": parts["ktc"] * 1e6, "ota_uv": parts["ota"] * 1e6, "noise_uv": total * 1e6,
                   "cap_pf": total_cap * scale * 1e12, "dr_db": dr})
    return 0


if __name__ == "__main__":
    sys.exit(main())
