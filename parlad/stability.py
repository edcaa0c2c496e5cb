# ============================================================================
# stability.py: loop margins and DC gain of the five OTAs
# ============================================================================
"""Command bench: benches/ota_loop.sp for each OTA in its integrator's own
network in each phase (capacitors, transmission gates held on or off as in
that phase, and wire estimates, read from the integrator netlist), with the
other integrators' branches as its output load, biased by the bias block at
the corner.

Prints each OTA's figures in each phase and the worst of each over all of
them. A loop that never crosses 0 dB, a margin of 180 degrees or more, or a
pair out of saturation leaves its figure unprinted and the exit status 1.
"""
import re
import sys
from pathlib import Path

from parlad import loops
from parlad import measure as ms
from parlad import netlist as nl
from parlad import spice

TEMPLATE = Path("benches/ota_loop.sp")
BOOSTERS = ("p1", "p2", "n1", "n2")
NO_CROSSING = -999.0

# Nodes of an integrator that the deck drives; every other port is another
# integrator's output or the filter input, an AC ground at vcm.
DRIVEN = ("outp", "outn", "vcm", "vcmi", "p1", "p1b", "p2", "p2b", "p1e", "p1eb", "p2e", "p2eb",
          "code0", "code1", "code2", "code3", "code4", "vdd", "vss")
SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.I)
WIRE = re.compile(r"^X\S+\s+(\S+)\s+vss\s+cparasitic\s+c=(\S+)", re.I)


# ============================================================================
# Figures: printed name, deck names, worst is lowest
# ============================================================================
WORST = {
    "pm_dm_deg":        (["pm_dm_deg"], True),
    "pm_cm_deg":        (["pm_cm_deg"], True),
    "pm_boost_deg":     ([f"pm_boost_{b}" for b in BOOSTERS], True),
    "dc_gain_db":       (["dc_gain_db"], True),
    "dc_gain_swing_db": (["dc_gain_high_db", "dc_gain_low_db"], True),
    "gbw_mhz":          (["gbw_mhz"], True),
    "fc_dm_mhz":        (["fc_dm_mhz"], True),
    "pair_sat_mv":      (["pair_sat_mv"], True),
    "tail_mv":          (["tail_mv"], True),
    "idd_ratio":        (["idd_ratio"], False),
    "cm_offset_mv":     (["cm_offset_mv"], False),
}
MARGINS = ("pm_dm_deg", "pm_cm_deg", "pm_boost_deg")

# The swing runs must reach +-0.8 V of differential output, or their
# operating point fell back to a transient one that had not settled.
SWING = {"vod_high": 0.8, "vod_low": -0.8}
SWING_TOLERANCE = 0.02


# ============================================================================
# Integrator network
# ============================================================================
def held_network(name, circuits="circuits"):
    """Subcircuit loop_network: the integrator without its OTA and CMFB.

    Ports sump sumn, then DRIVEN. The filter's wire estimate on the
    integrator's output nets is added, as parlad.spice places it.
    """
    path = Path(circuits) / f"{name.lower()}.spice"
    ports, body, dropped = None, [], []
    for line in nl.unflatten(path.read_text()).splitlines():
        if m := SUBCKT.match(line):
            ports = m.group(2).split()
        elif re.match(r"^\.ends\b", line, re.I):
            continue
        elif m := re.match(r"^(XOTA|XCMFB)\s", line, re.I):
            dropped.append(m.group(1).upper())
        else:
            body.append(line)
    if ports is None or sorted(dropped) != ["XCMFB", "XOTA"]:
        raise ValueError(f"{path}: no .subckt line, or not one OTA and one CMFB")
    held = f"{name.lower()}_held"
    mapped = [port if port in DRIVEN else "vcm" for port in ports]
    lines = [f".subckt {held} sump sumn {' '.join(ports)}"] + body + [f".ends {held}", "",
             f".subckt loop_network sump sumn {' '.join(DRIVEN)}",
             f"XHELD sump sumn {' '.join(mapped)} {held}"]
    for side, value in filter_wires(name, circuits).items():
        lines.append(f"XW{side.upper()} {side} vss cparasitic c={value}")
    lines.append(".ends loop_network")
    return "\n".join(lines) + "\n"


def filter_wires(name, circuits="circuits"):
    """Wire estimates of parlad.spice on the integrator's outputs, by output port."""
    own = re.search(r"(?mi)^\.subckt\s+\S+\s+(.*)$", (Path(circuits) / f"{name.lower()}.spice").read_text())
    text = re.sub(r"\n\+", " ", (Path(circuits) / "parlad.spice").read_text())
    nets = None
    for line in text.splitlines():
        words = line.split()
        if own and words and words[0].upper().startswith("X") and words[-1].lower() == name.lower():
            nets = dict(zip(own.group(1).split(), words[1:-1]))
    if nets is None:
        raise ValueError(f"no {name} in parlad.spice")
    wires = {}
    for line in text.splitlines():
        if m := WIRE.match(line):
            for side in ("outp", "outn"):
                if nets.get(side) == m.group(1):
                    wires[side] = m.group(2)
    return wires


def includes(netlist, circuits="circuits"):
    """The signoff netlist and bias block, and the trim array from the tree if the netlist lacks it."""
    lines = loops.includes(netlist, circuits)
    if "trimcap" not in spice.defined_subckts(netlist):
        lines.append(f".include {Path(circuits).resolve() / 'trimcap.spice'}")
    return lines


def deck(name, phase, net, header, netlist):
    values = {"itail": net["itail"], "cload": f"{max(net['cload'], 1e-15):.4e}", "phase": phase[-1]}
    values["cmcs"], values["cmcr"] = loops.cmfb_caps(name)
    text = TEMPLATE.read_text().splitlines()
    out = [f"{name} OTA loops in {phase}", header] + includes(netlist) + [held_network(name)]
    for line in text[1:]:
        if line.lower().startswith(".include"):
            continue
        m = re.match(r"^\.param\s+(\w+)\s*=", line)
        if m and m.group(1) in values:
            line = f".param {m.group(1)}={values[m.group(1)]}"
        out.append(line)
    return "\n".join(out) + "\n"


def read(log):
    """Figures of one deck, and the faults found in it as (figure, message)."""
    found, faults = {}, []
    for figure, (names, _) in WORST.items():
        for key in names:
            value = loops.figure(log, key)
            if figure in MARGINS and (value <= NO_CROSSING or value >= 180.0):
                faults.append((figure, f"{key} = {value:g}, no crossing or no margin to read"))
                continue
            if figure == "pair_sat_mv" and value < 0:
                faults.append((figure, f"pair out of saturation by {-value:.1f} mV"))
            found[key] = value
    for key, target in SWING.items():
        value = loops.figure(log, key)
        if abs(value - target) > SWING_TOLERANCE:
            faults.append(("dc_gain_swing_db", f"{key} = {value:g} V, the swing operating point was not reached"))
            found.pop("dc_gain_high_db" if target > 0 else "dc_gain_low_db", None)
    return found, faults


def main():
    folder, header, netlist = loops.signoff_inputs()
    collected = {figure: {} for figure in WORST}
    faults = []
    try:
        for (name, phase), net in loops.networks().items():
            label = f"{name.lower()}_{phase}"
            log = loops.run_deck(folder, label, deck(name, phase, net, header, netlist))
            found, deck_faults = read(log)
            faults += [(figure, f"{label}: {message}") for figure, message in deck_faults]
            for figure, (names, _) in WORST.items():
                for key in names:
                    if key in found:
                        value = abs(found[key]) if figure == "cm_offset_mv" else found[key]
                        collected[figure][f"{label}_{key}"] = value
                        print(f"{label}_{key} = {found[key]:.4g}")
    except Exception as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # A margin with a fault anywhere is left unprinted, so its row fails.
    void = {figure for figure, _ in faults if figure in MARGINS}
    for figure, (_, lowest) in WORST.items():
        if figure in void:
            continue
        if not collected[figure]:
            faults.append((figure, "nothing to judge"))
            continue
        where, value = ms.worst(collected[figure], lowest=lowest)
        print(f"{figure} = {value:.4g}")
        print(f"# {figure} from {where}")
    for figure, message in faults:
        print(f"error: {figure}: {message}", file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
