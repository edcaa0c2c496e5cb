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
        At the end of the phase it is frozen as charge: on the capacitors that
        leave its summing node (C beta v), and on every capacitor that samples
        its output (C v) into the integrator that it feeds. Each charge is
        weighted by that integrator's noise gain. The output OTA's phi1 noise
        also reaches the output sample directly.
"""
import math
import re
import os
import sys
from pathlib import Path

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


def ota_share(sigma, beta, leaving, gain, samplers=(), direct=False, scale=1.0):
    """Output variance from one OTA's noise sigma frozen at the end of one phase.

    leaving: switched capacitance that leaves the summing node, weighted by
    beta and the noise gain of its integrator; samplers: (capacitance, noise
    gain) of every capacitor that samples the OTA's output; direct: the
    output OTA, whose noise also reaches the output sample itself.
    """
    if not (sigma >= 0 and beta > 0 and leaving >= 0 and gain >= 0):
        raise ms.MeasurementError("OTA noise, feedback factor, capacitance or noise gain out of range")
    share = (leaving * scale * beta * sigma) ** 2 * gain
    for value, target_gain in samplers:
        share += (value * scale * sigma) ** 2 * target_gain
    if direct:
        share += sigma ** 2
    return share


def switched_capacitance(circuits="circuits"):
    """Switched capacitance a half of each integrator and the total signal capacitance."""
    per, total = {}, 0.0
    for name in dsg.INTEGRATORS:
        _, caps, _ = sizing.read(Path(circuits) / f"{name.lower()}.spice")
        half = [(c, a, b, v) for c, a, b, v in caps if c.upper().endswith("P")]
        per[name] = sum(v for c, a, b, v in half if "sumn" not in (a, b))
        total += 2 * sum(v for *_, v in half)
    return per, total


def samplers(circuits="circuits"):
    """Capacitors that sample each OTA output at the end of phi1, with the integrator they feed."""
    driver_of = {"v1": "INT1", "vx": "INT2", "vo": "INT3", "i1": "INT4", "i2": "INT5"}
    out = {name: [] for name in dsg.INTEGRATORS}
    for name in dsg.INTEGRATORS:
        _, caps, switches = sizing.read(Path(circuits) / f"{name.lower()}.spice")
        for cname, a, b, value in caps:
            if not cname.upper().endswith("P") or "sumn" in (a, b):
                continue
            source = sizing.plate_phase(a, switches).get("p1", "")
            if source == "outp":
                out[name].append((name, value))
            elif source and source[:-1] in driver_of:
                out[driver_of[source[:-1]]].append((name, value))
    return out


def leaving(circuits="circuits"):
    """Switched capacitance, damping aside, that leaves each summing node at the end of each phase."""
    out = {}
    for name in dsg.INTEGRATORS:
        _, caps, switches = sizing.read(Path(circuits) / f"{name.lower()}.spice")
        for phase in ("p1", "p2"):
            total = 0.0
            for cname, a, b, value in caps:
                if not cname.upper().endswith("P") or "sumn" in (a, b):
                    continue
                left, right = sizing.plate_phase(a, switches), sizing.plate_phase(b, switches)
                if right.get(phase) == "sumn" and left.get(phase) != "outp":
                    total += value
            out[(name, phase)] = total
    return out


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

    ota_sq = 0.0
    sampling, leave = samplers(), leaving()
    try:
        for (name, phase), net in loops.networks().items():
            deck = loops.network_deck(name, phase, net, header, netlist, NOISE_ANALYSIS)
            log = loops.run_deck(folder, f"{name.lower()}_{phase}", deck)
            sigma = loops.figure(log, "onoise_total")
            beta = net["cf"] / (net["cf"] + net["cin"] + sizing.OTA_INPUT_CAP)
            first = phase == "p1"
            share = ota_share(sigma, beta, leave[(name, phase)], gains[name],
                              [(value, gains[target]) for target, value in sampling[name]] if first else (),
                              direct=first and name == "INT3", scale=scale)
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
