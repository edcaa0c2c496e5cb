# ============================================================================
# sizing.py: OTA loads, feedback factors and currents per phase
# ============================================================================
"""Read circuits/int*.spice and print, for each OTA in each phase, its feedback
factor, effective load, slewing charge, required gm and tail current.

Usage: python3 -m parlad.sizing [--circuits circuits]
"""
import argparse
import math
import re
import sys
from pathlib import Path

from parlad import design as dsg
from parlad import netlist as net

CAP_AREA = 1.5e-15
CAP_EDGE = 40e-18
SWING_PEAK = 0.4            # V a side at every OTA output
WINDOW = 105e-9             # settling window a phase
SLEW_BUDGET = 30e-9         # at the corner of least current
SETTLE_ERROR = 2e-3
COLD_CURRENT = 0.55         # tail current at ss_cold against typical
GM_ID = 12.0                # input pair
OTA_INPUT_CAP = 0.25e-12    # gate and junction capacitance at each summing node
CMFB_LOAD = 0.5e-12         # Cs plus the share of Cr, a side
NEXT_STAGE = 1.0e-12        # load of the filter output
RATE = 4e6
F_TOP = 226.5e3             # upper band edge, where the per-period step is largest

TRIM_MODEL = "trimcap"
TRIM_PINS = 10              # top bot code0..code4 vcm vdd vss
SWITCH = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(p1e?|p2e?)\s+\S+\s+\S+\s+\S+\s+tgate", re.I)
PORTS = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.I)


def cap_value(w_um, l_um):
    return CAP_AREA * w_um * l_um * 1e12 * 1e-12 + CAP_EDGE * 2 * (w_um + l_um)


def trim_line(line):
    """(name, top, bottom, unit side in um) of a trimcap instance, or None for any other line.

    unit_w must be the only parameter and a plain number, as for cap_cmim lines.
    """
    words, _ = net.split_line(line)
    if not words or words[0].startswith("*") or TRIM_MODEL not in (w.lower() for w in words):
        return None
    name = words[0]
    model = 1 + TRIM_PINS
    if len(words) <= model or words[model].lower() != TRIM_MODEL or not name.upper().startswith("X") \
            or any("=" in w for w in words[:model]):
        raise net.CapLineError(f"not a trimcap instance: {line.strip()[:80]!r}")
    side = net.plain_um(name, "unit_w", net.line_params(name, words[model + 1:], ("unit_w",))["unit_w"])
    return name, words[1].lower(), words[2].lower(), side


def summing_side(node):
    return node in ("sump", "sumn") or node.startswith("r")


def read(path):
    """Capacitors and switches of one integrator.

    Each capacitor is (name, driven plate, summing-side plate, value); unit
    cells of one branch (XC4P_001 ...) are summed into their branch.
    """
    caps, switches, ports = [], [], []
    branch = {}
    # A drawn integrator is typed out flat, so its trim arrays and switches are read as instances again.
    for line in net.unflatten(Path(path).read_text()).splitlines():
        if m := PORTS.match(line):
            ports = m.group(2).split()
        elif found := net.cap_line(line):
            name, a, b, w, l = found
            name = name.split("_")[0]
            if summing_side(a) and not summing_side(b):
                a, b = b, a
            value = cap_value(w, l)
            if name in branch:
                index = branch[name]
                caps[index] = caps[index][:3] + (caps[index][3] + value,)
            else:
                branch[name] = len(caps)
                caps.append((name, a, b, value))
        elif found := trim_line(line):
            name, top, bottom, side = found
            caps.append((name, top, bottom, (dsg.TRIM_C0 + dsg.TRIM_NOMINAL) * cap_value(side, side)))
        elif m := SWITCH.match(line):
            switches.append((m.group(1), m.group(2), m.group(3), m.group(4).lower()))
    if not caps or not ports:
        raise ValueError(f"{path}: no capacitors or no .subckt line")
    return ports, caps, switches


def plate_phase(node, switches):
    """For a plate node: which node it meets in phi1 and in phi2."""
    met = {}
    for _, a, b, clock in switches:
        if node in (a, b):
            other = b if a == node else a
            met["p1" if clock.startswith("p1") else "p2"] = other
    return met


def analyse(path):
    ports, caps, switches = read(path)
    # p half: summing node sumn, output outp
    per_phase = {}
    for phase in ("p1", "p2"):
        feedback, into_sum, sourced = 0.0, 0.0, []
        for name, a, b, value in caps:
            if name.endswith("N") or name.endswith("NA") or name.endswith("NB"):
                continue
            ends = {a, b}
            if ends == {"outp", "sumn"}:
                feedback += value
                continue
            if "sumn" in ends:
                into_sum += value
                continue
            # switched branch: left plate and right plate
            left, right = a, b
            lmet, rmet = plate_phase(left, switches), plate_phase(right, switches)
            if rmet.get(phase) == "sumn":
                if lmet.get(phase) == "outp":
                    feedback += value
                else:
                    into_sum += value
        per_phase[phase] = (feedback, into_sum)
    return ports, per_phase


def loads(circuits):
    """Capacitance that each integrator output drives in each phase, from the other integrators."""
    out = {name: {"p1": 0.0, "p2": 0.0} for name in dsg.INTEGRATORS}
    driver_of = {"v1": "INT1", "vx": "INT2", "vo": "INT3", "i1": "INT4", "i2": "INT5"}

    def driver(node):
        return driver_of.get(node[:-1]) if node and node[-1] in "pn" else None

    for name in dsg.INTEGRATORS:
        _, caps, switches = read(Path(circuits) / f"{name.lower()}.spice")
        for cname, a, b, value in caps:
            if not cname.upper().endswith("P"):
                continue
            if "sumn" in (a, b):
                source = b if a == "sumn" else a
                if driver(source):
                    # unswitched into a virtual ground: a load in both phases
                    out[driver(source)]["p1"] += value
                    out[driver(source)]["p2"] += value
                continue
            source = plate_phase(a, switches).get("p1")
            if driver(source):
                out[driver(source)]["p1"] += value
    return out


def size(circuits="circuits"):
    ext = loads(circuits)
    rows = []
    for name, (node, kind) in dsg.INTEGRATORS.items():
        ports, per_phase = analyse(Path(circuits) / f"{name.lower()}.spice")
        for phase in ("p1", "p2"):
            cf, cin = per_phase[phase]
            cin += OTA_INPUT_CAP
            beta = cf / (cf + cin)
            load = ext[name][phase] + CMFB_LOAD + (NEXT_STAGE if name == "INT3" else 0.0)
            ceff = load + cf * cin / (cf + cin)
            transfer = (phase == "p1") == (kind == "backward")
            # largest output step a period, and the charge the loads draw
            step = SWING_PEAK * 2 * math.sin(math.pi * F_TOP / RATE) if transfer else 0.05
            charge = ceff * step + ext[name][phase] * SWING_PEAK * (1 if phase == "p1" else 0)
            linear = WINDOW - SLEW_BUDGET
            gm = ceff * math.log(1 / SETTLE_ERROR) / (beta * linear)
            itail_gm = 2 * gm / GM_ID
            itail_slew = charge / SLEW_BUDGET / COLD_CURRENT
            rows.append({"ota": name, "phase": phase, "beta": beta, "ceff_pf": ceff * 1e12,
                         "charge_pc": charge * 1e12, "gm_ms": gm * 1e3,
                         "itail_ua": max(itail_gm, itail_slew) * 1e6,
                         "by": "gm" if itail_gm >= itail_slew else "slew"})
    return rows


def report(rows):
    lines = ["OTA   phase  beta   Ceff/pF  Qslew/pC  gm/mS  itail/uA  set by"]
    for r in rows:
        lines.append(f"{r['ota']}  {r['phase']:5s} {r['beta']:5.2f} {r['ceff_pf']:8.2f} {r['charge_pc']:9.2f}"
                     f" {r['gm_ms']:6.2f} {r['itail_ua']:9.0f}  {r['by']}")
    need = {}
    for r in rows:
        need[r["ota"]] = max(need.get(r["ota"], 0), r["itail_ua"])
    lines.append("Tail current of each OTA (worst phase): " +
                 ", ".join(f"{k} {v:.0f} uA" for k, v in need.items()))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--circuits", default="circuits")
    args = parser.parse_args(argv)
    print(report(size(args.circuits)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
