# ============================================================================
# loops.py: one OTA in its integrator's network, per phase
# ============================================================================
"""Decks of each OTA with the capacitors that its integrator connects in each
phase (switches held, switched capacitors as their average load), for the
noise and stability benches.
"""
import os
import re
from pathlib import Path

from parlad import design as dsg
from parlad import sizing
from parlad import spice

# Common-mode loop references of the bench only: the SC CMFB has no DC path,
# so its steady state is set through a 1 GH inductor that is open at every
# frequency of interest.
OPERATING_POINT = """
Ecs cms 0 vol='v(vbias) + (v(outp) + v(outn))/2 - v(vcm)'
Lcs cms cmo 1G
"""


def networks(circuits="circuits"):
    """Feedback, input and load capacitance a side of each OTA in each phase."""
    ext = sizing.loads(circuits)
    out = {}
    for name in dsg.INTEGRATORS:
        _, per_phase = sizing.analyse(Path(circuits) / f"{name.lower()}.spice")
        for phase in ("p1", "p2"):
            feedback, into_sum = per_phase[phase]
            load = ext[name][phase] + (sizing.NEXT_STAGE if name == "INT3" else 0.0)
            out[(name, phase)] = {"cf": feedback, "cin": into_sum, "cload": load,
                                  "itail": itail_of(name, circuits)}
    return out


def itail_of(name, circuits="circuits"):
    text = (Path(circuits) / f"{name.lower()}.spice").read_text()
    m = re.search(r"\bota\s+itail=(\S+)", text)
    if not m:
        raise ValueError(f"no OTA in {name}")
    return m.group(1)


def cmfb_caps(name, circuits="circuits"):
    text = (Path(circuits) / f"{name.lower()}.spice").read_text()
    m = re.search(r"\bcmfb\s+cs=(\S+)\s+cr=(\S+)", text)
    if not m:
        raise ValueError(f"no CMFB in {name}")
    return m.group(1), m.group(2)


def network_deck(name, phase, net, header, netlist, analysis, circuits="circuits"):
    """One OTA, its CMFB with switches held in the phase, and its capacitors."""
    cs, cr = cmfb_caps(name, circuits)
    p1, p2 = ("{vdd}", "0") if phase == "p1" else ("0", "{vdd}")
    p1b, p2b = ("0", "{vdd}") if phase == "p1" else ("{vdd}", "0")
    lines = [
        f"{name} OTA in its {phase} network",
        header,
        f".include {netlist}",
        "Vdd  vdd  0 {vdd}",
        "Vddr vddr 0 {vdd}",
        "Vcm  vcm  0 {vdd/2}",
        "Iref 0 ibias 10u",
        # vbias as the bias block makes it, from its own replica supply
        "XBIAS nc1 nc2 nc3 nc4 nc5 vcmx vbias vddr 0 bias",
        f"XOTA gip gin outp outn cmo ibias vdd 0 ota itail={net['itail']}",
        f"Cfp outn gip {net['cf']:.4e}",
        f"Rfp outn gip 1T",
        f"Cfn outp gin {net['cf']:.4e}",
        f"Rfn outp gin 1T",
        f"Cip gip vcm {net['cin']:.4e}",
        f"Cin gin vcm {net['cin']:.4e}",
        f"Clp outp 0 {max(net['cload'], 1e-15):.4e}",
        f"Cln outn 0 {max(net['cload'], 1e-15):.4e}",
        f"XCM outp outn cmc vcm vbias p1 p1b p2 p2b vdd 0 cmfb cs={cs} cr={cr}",
        f"Vp1  p1  0 {p1}", f"Vp1b p1b 0 {p1b}", f"Vp2  p2  0 {p2}", f"Vp2b p2b 0 {p2b}",
        "Vcb cmo cmc dc 0",
        OPERATING_POINT,
        analysis,
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_deck(folder, name, text):
    return spice.run_in(Path(folder) / name, text)


figure = spice.figure


def signoff_inputs():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    return folder, header, netlist
