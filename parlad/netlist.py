# ============================================================================
# netlist.py: integrator subcircuits typed out from the design
# ============================================================================
"""Write circuits/int1.spice .. int5.spice from the capacitor counts of parlad.design.

Usage: python3 -m parlad.netlist [--out circuits] [--check]
"""
import argparse
import math
import sys
from pathlib import Path

from parlad import design as dsg

# ---------------------------------------------------------------- sizing inputs
# Tail current of each OTA: parlad.sizing on the capacitors just written, worst
# phase, rounded up to 10 uA.
TAIL_CURRENT = {"INT1": "100u", "INT2": "100u", "INT3": "100u", "INT4": "100u", "INT5": "100u"}
CMFB_CAPS = {"INT1": ("400f", "100f"), "INT2": ("400f", "100f"), "INT3": ("400f", "100f"),
             "INT4": ("400f", "100f"), "INT5": ("400f", "100f")}

CAP_AREA = 1.5e-15        # F/um2, cap_cmim at typical
CAP_EDGE = 40e-18         # F/um of perimeter
RON_WIDTH = 4.8e3         # ohm um of the tgate NMOS at mid-rail, ss_hot, 3.0 V
SWITCH_TAU = 2e-9
WIRE_SUM = "20f"
WIRE_OUT = "50f"

NODE_PORTS = {"v1": ("v1p", "v1n"), "vx": ("vxp", "vxn"), "vo": ("vop", "von"),
              "i1": ("i1p", "i1n"), "i2": ("i2p", "i2n"), "in": ("inp", "inn")}
CLOCKS = "p1 p1b p2 p2b p1e p1eb p2e p2eb"
NATURAL_SIGN = {"unswitched": -1, "direct": -1, "damping": -1, "delayed": +1}


def side_um(value):
    """Side of a square cap_cmim whose area and edge give the value."""
    a, b = CAP_AREA * 1e12, 4 * CAP_EDGE * 1e6
    c = value * 1e15 * 1e-3  # pF
    # value(fF) = 1.5 s^2 + 0.16 s
    fF = value * 1e15
    return (-0.16 + math.sqrt(0.16 ** 2 + 4 * 1.5 * fF)) / (2 * 1.5)


def switch_width(capacitance):
    """NMOS width of a switch for R_on C at most SWITCH_TAU at ss_hot."""
    width = RON_WIDTH * capacitance / SWITCH_TAU
    return max(1.0, math.ceil(width * 2) / 2)


def fmt_um(x):
    return f"{x:.2f}u"


class Writer:
    def __init__(self, name):
        self.name = name
        self.lines = []
        self.count = {"X": 0}

    def add(self, line=""):
        self.lines.append(line)

    def title(self, text):
        self.add()
        self.add(f"* {'-' * 16} {text}")


def integrator_text(integ, entry, unit, trim_unit):
    """One integrator: OTA, CMFB, switches, capacitors and wire loads."""
    name = integ.name.lower()
    own = dsg.INTEGRATORS[integ.name][0]
    sources = []
    for br in integ.branches:
        if br.source not in (own,) and br.source not in sources:
            sources.append(br.source)
    ports = []
    for src in sources:
        ports += list(NODE_PORTS[src])
    ports += ["outp", "outn"]
    if integ.name == "INT1":
        ports += [f"code{k}" for k in range(dsg.TRIM_BITS)]
    ports += ["vcm", "vbias", "ibias", *CLOCKS.split(), "vdd", "vss"]

    w = Writer(name)
    w.add("* " + "=" * 76)
    w.add(f"* {name}.spice: {'backward' if dsg.INTEGRATORS[integ.name][1] == 'backward' else 'forward'}"
          f" Euler integrator {integ.name} of the filter")
    w.add("* " + "=" * 76)
    w.add("* Typed out by parlad/netlist.py from the counts of parlad/design.py;")
    w.add("* edit the generator, not this file. Capacitors are whole units of")
    w.add(f"* {unit * 1e15:.0f} fF (trim array: {trim_unit * 1e15:.2f} fF LSB), each branch one")
    w.add("* cap_cmim of that many units' area and edge.")
    w.add(f".subckt {name} {' '.join(ports)}")

    cs, cr = CMFB_CAPS[integ.name]
    w.title("amplifier and common-mode loop")
    w.add(f"XOTA   sump sumn outp outn cmfb ibias vdd vss ota itail={TAIL_CURRENT[integ.name]}"
          f"   $ parlad.sizing: worst phase's slewing and settling, rounded up to 10 uA")
    w.add(f"XCMFB  outp outn cmfb vcm vbias p1 p1b p2 p2b vdd vss cmfb cs={cs} cr={cr}"
          f"   $ Cs a fraction of the OTA load; Cr = Cs/4 refreshes it in a few periods")

    w.title("feedback")
    side = side_um(entry["feedback"] * unit)
    w.add(f"XCFP   outp sumn cap_cmim w={fmt_um(side)} l={fmt_um(side)}   $ {entry['feedback']} units: the integrating capacitor after swing scaling")
    w.add(f"XCFN   outn sump cap_cmim w={fmt_um(side)} l={fmt_um(side)}   $ matched to XCFP")

    # right-plate groups: direct branches transfer in phi1, delayed ones in phi2
    groups = {"direct": [], "delayed": []}
    index = 0
    for br, cnt in zip(integ.branches, entry["branches"]):
        index += 1
        src = own if br.kind == "damping" else br.source
        if src == own:
            sp, sn = "outp", "outn"
        else:
            sp, sn = NODE_PORTS[src]
        crossed = br.sign != NATURAL_SIGN[br.kind]
        # the p half (sumn, outp) takes the source's p side unless crossed
        feed_p, feed_n = (sn, sp) if crossed else (sp, sn)
        label = f"{br.source} {br.kind} {'+' if br.sign > 0 else '-'}{', crossed' if crossed else ''}"
        value = cnt["units"] * (trim_unit if cnt["trim"] else unit)

        if br.kind == "unswitched":
            w.title(f"branch {index}: {label}")
            s = side_um(value)
            w.add(f"XC{index}P   {feed_p} sumn cap_cmim w={fmt_um(s)} l={fmt_um(s)}   $ {cnt['units']} units: the branch's coefficient after scaling and rounding")
            w.add(f"XC{index}N   {feed_n} sump cap_cmim w={fmt_um(s)} l={fmt_um(s)}   $ matched to XC{index}P")
            continue

        group = "direct" if br.kind in ("direct", "damping") else "delayed"
        groups[group].append(value)
        right_p, right_n = f"r{group[:3]}p", f"r{group[:3]}n"
        left_p, left_n = f"l{index}p", f"l{index}n"
        wn = switch_width(value)
        w.title(f"branch {index}: {label}")
        for half, feed, left, right in (("P", feed_p, left_p, right_p), ("N", feed_n, left_n, right_n)):
            w.add(f"XS{index}{half}A  {feed} {left} p1 p1b vdd vss tgate wn={fmt_um(wn)} wp={fmt_um(2 * wn)}"
                  f"   $ R_on C <= 2 ns at ss_hot")
            w.add(f"XS{index}{half}B  vcm {left} p2 p2b vdd vss tgate wn={fmt_um(wn)} wp={fmt_um(2 * wn)}"
                  f"   $ same capacitor, same R_on C")
            if cnt["trim"]:
                codes = " ".join(f"code{k}" for k in range(dsg.TRIM_BITS))
                w.add(f"XT{index}{half}   {left} {right} {codes} vcm vdd vss trimcap unit_w={fmt_um(side_um(trim_unit))}"
                      f"   $ {dsg.TRIM_C0} + code LSB")
            else:
                s = side_um(value)
                w.add(f"XC{index}{half}   {left} {right} cap_cmim w={fmt_um(s)} l={fmt_um(s)}   $ {cnt['units']} units: the branch's coefficient after scaling and rounding")

    for group, values in groups.items():
        if not values:
            continue
        total = sum(values)
        wn = switch_width(total)
        rp, rn = f"r{group[:3]}p", f"r{group[:3]}n"
        to_sum, to_vcm = (("p1e", "p1eb"), ("p2e", "p2eb")) if group == "direct" else (("p2e", "p2eb"), ("p1e", "p1eb"))
        w.title(f"right plates, {group} group, {total * 1e12:.2f} pF a side")
        w.add(f"* The early phases open these first, so the late switches inject no")
        w.add(f"* signal-dependent charge onto the sampling capacitors.")
        for rnode, sumnode in ((rp, "sumn"), (rn, "sump")):
            w.add(f"XR{group[:3].upper()}{rnode[-1].upper()}S {rnode} {sumnode} {to_sum[0]} {to_sum[1]} vdd vss tgate "
                  f"wn={fmt_um(wn)} wp={fmt_um(2 * wn)}   $ R_on C <= 2 ns at ss_hot on the group's capacitance")
            w.add(f"XR{group[:3].upper()}{rnode[-1].upper()}V {rnode} vcm {to_vcm[0]} {to_vcm[1]} vdd vss tgate "
                  f"wn={fmt_um(wn)} wp={fmt_um(2 * wn)}   $ as the summing-node switch")

    w.title("estimated wire loads")
    w.add(f"XWSP   sump vss cparasitic c={WIRE_SUM}   $ estimate: about 200 um of Metal2 plus the switch junctions")
    w.add(f"XWSN   sumn vss cparasitic c={WIRE_SUM}   $ as XWSP")
    w.add(f"XWOP   outp vss cparasitic c={WIRE_OUT}   $ estimate: the run to the next integrators and the CMFB")
    w.add(f"XWON   outn vss cparasitic c={WIRE_OUT}   $ as XWOP")
    w.add(f".ends {name}")
    return "\n".join(w.lines) + "\n", ports


def write_all(out="circuits", unit=50e-15):
    from parlad import sizing
    d = dsg.design(unit)
    out = Path(out)
    ports = {}
    for rerun in range(2):
        for integ, entry in zip(d.integrators, d.counts):
            text, port_list = integrator_text(integ, entry, d.unit, d.trim_unit)
            (out / f"{integ.name.lower()}.spice").write_text(text)
            ports[integ.name] = port_list
        need = {}
        for row in sizing.size(out):
            need[row["ota"]] = max(need.get(row["ota"], 0.0), row["itail_ua"])
        for name, current in need.items():
            TAIL_CURRENT[name] = f"{int(math.ceil(current / 10.0) * 10)}u"
    return d, ports


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="circuits")
    args = parser.parse_args(argv)
    _, ports = write_all(args.out)
    for name, port_list in ports.items():
        print(f"{name.lower():5s} {' '.join(port_list)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
