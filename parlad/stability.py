# ============================================================================
# stability.py: loop margins and DC gain of the five OTAs
# ============================================================================
"""Command bench: benches/ota_loop.sp for each OTA with its integrator's own
capacitors in each phase (switches held, switched capacitors as their
average load), biased by the bias block at the corner.

Prints each OTA's figures in each phase and the worst of each over all of
them. A loop that never crosses 0 dB, a margin of 180 degrees or more, or a
pair out of saturation leaves its figure unprinted and the exit status 1.
"""
import re
import sys
from pathlib import Path

from parlad import loops
from parlad import measure as ms

TEMPLATE = Path("benches/ota_loop.sp")
BOOSTERS = ("p1", "p2", "n1", "n2")
NO_CROSSING = -999.0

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


def deck(name, phase, net, header, netlist):
    values = {"itail": net["itail"], "cf": f"{net['cf']:.4e}", "cin": f"{net['cin']:.4e}",
              "cload": f"{max(net['cload'], 1e-15):.4e}", "phase": phase[-1]}
    values["cmcs"], values["cmcr"] = loops.cmfb_caps(name)
    text = TEMPLATE.read_text().splitlines()
    out = [f"{name} OTA loops in {phase}", header] + loops.includes(netlist)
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
