# ============================================================================
# loops.py: one OTA in its integrator's network, per phase
# ============================================================================
"""Decks of each OTA with the capacitors that its integrator connects in each
phase (switches held, switched capacitors as their average load), biased by
the bias block at the corner, for the noise and stability benches.
"""
import os
import re
from pathlib import Path

from parlad import design as dsg
from parlad import sizing
from parlad import spice

# ============================================================================
# Bench-only DC paths
# ============================================================================
# The SC CMFB has no DC path, so the cmfb pin is fed the loop's steady state
# through a 1 GH inductor that is open at every frequency of interest. Each
# summing node returns to vcmi plus its feedback output's offset from vcm
# through 1 Gohm, so the pair sits at vcmi as it does in the filter. A path
# of 1 Tohm is as weak as gmin and leaves the operating point unconverged at
# ss_cold. The resistors are noiseless, since the filter has no such path.
OPERATING_POINT = """
Ecs  cms 0 vol='v(vbias) + (v(outp) + v(outn))/2 - v(vcm)'
Lcs  cms cmo 1G
Erp  dcp 0 vol='v(vcmi) + v(outn) - v(vcm)'
Rfp  dcp gip 1G noisy=0
Ern  dcn 0 vol='v(vcmi) + v(outp) - v(vcm)'
Rfn  dcn gin 1G noisy=0
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xota.xc.tail)=0.4 v(xota.xc.d1)=0.65 v(xota.xc.d2)=0.65
"""

# Every OTA in the filter has its own 10 uA output of the bias block; the
# other four outputs are loaded by diodes like the OTAs' own.
BIAS = """
Vddb  vddb 0 {vdd}
XBIAS ibias ib2 ib3 ib4 ib5 vcm vcmi vbias vrn vrp vbp vddb 0 bias
XL2   ib2 ib2 0 0 sg13_hv_nmos w=12u l=2u ng=2
XL3   ib3 ib3 0 0 sg13_hv_nmos w=12u l=2u ng=2
XL4   ib4 ib4 0 0 sg13_hv_nmos w=12u l=2u ng=2
XL5   ib5 ib5 0 0 sg13_hv_nmos w=12u l=2u ng=2
"""


# ============================================================================
# Networks
# ============================================================================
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


def includes(netlist, circuits="circuits"):
    """The signoff netlist, and the bias block from the tree if that netlist lacks it."""
    lines = [f".include {netlist}"]
    text = Path(netlist).read_text() if Path(netlist).exists() else ""
    if not re.search(r"^\.subckt\s+bias\s", text, re.I | re.M):
        lines.append(f".include {Path(circuits).resolve() / 'bias.spice'}")
    return lines


def network_deck(name, phase, net, header, netlist, analysis, circuits="circuits"):
    """One OTA, its CMFB with switches held in the phase, and its capacitors."""
    cs, cr = cmfb_caps(name, circuits)
    on = phase == "p1"
    levels = {"p1": on, "p1b": not on, "p2": not on, "p2b": on}
    lines = [f"{name} OTA in its {phase} network", header] + includes(netlist, circuits) + [
        "Vdd  vdd  0 {vdd}",
        BIAS,
        f"XOTA gip gin outp outn cmo ibias vrn vrp vbp vdd 0 ota itail={net['itail']}",
        f"Cfp  outn gip {net['cf']:.4e}",
        f"Cfn  outp gin {net['cf']:.4e}",
        f"Cip  gip  vcm {net['cin']:.4e}",
        f"Cin  gin  vcm {net['cin']:.4e}",
        f"Clp  outp 0 {max(net['cload'], 1e-15):.4e}",
        f"Cln  outn 0 {max(net['cload'], 1e-15):.4e}",
        f"XCM  outp outn cmc vcm vbias p1 p1b p2 p2b vdd 0 cmfb cs={cs} cr={cr}",
    ]
    for clock, high in levels.items():
        lines.append(f"V{clock:4s} {clock:4s} 0 {'{vdd}' if high else '0'}")
    lines += ["Vcb  cmo cmc dc 0", OPERATING_POINT, analysis, ".end"]
    return "\n".join(lines) + "\n"


# ============================================================================
# Runs
# ============================================================================
def run_deck(folder, name, text):
    return spice.run_in(Path(folder) / name, text)


figure = spice.figure


def signoff_inputs():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    return folder, header, netlist
