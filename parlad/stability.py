# ============================================================================
# stability.py: loop margins of the five OTAs in each phase
# ============================================================================
"""Command bench: benches/ota_loop.sp for each OTA with its integrator's own
capacitors in each phase (switches held, switched capacitors as their
average load). Prints the least differential, common-mode and booster phase
margins, and the least DC gain.
"""
import re
import sys
from pathlib import Path

from parlad import loops

TEMPLATE = Path("benches/ota_loop.sp")
FIGURES = {"pm_dm_deg": "pm_dm", "pm_cm_deg": "pm_cm", "pm_boost_deg": "pm_boost", "dc_gain_db": "gain"}


def deck(name, phase, net, header, netlist):
    text = TEMPLATE.read_text().splitlines()
    body = [line for line in text[1:] if not line.lower().startswith(".include")]
    values = {"itail": net["itail"], "cf": f"{net['cf']:.4e}", "cin": f"{net['cin']:.4e}",
              "cload": f"{max(net['cload'], 1e-15):.4e}"}
    from parlad.loops import cmfb_caps
    values["cmcs"], values["cmcr"] = cmfb_caps(name)
    out = []
    for line in body:
        m = re.match(r"^\.param\s+(\w+)\s*=", line)
        if m and m.group(1) in values:
            line = f".param {m.group(1)}={values[m.group(1)]}"
        if line.strip().startswith("foreach ph 1 2"):
            line = line.replace("foreach ph 1 2", f"foreach ph {phase[-1]}")
        out.append(line)
    return "\n".join([f"{name} OTA loops in {phase}", header, f".include {netlist}"] + out) + "\n"


def main():
    folder, header, netlist = loops.signoff_inputs()
    worst = {key: None for key in FIGURES}
    try:
        for (name, phase), net in loops.networks().items():
            log = loops.run_deck(folder, f"{name.lower()}_{phase}", deck(name, phase, net, header, netlist))
            for key in FIGURES:
                value = loops.figure(log, key)
                print(f"{name.lower()}_{phase}_{FIGURES[key]} = {value:.4g}")
                if worst[key] is None or value < worst[key]:
                    worst[key] = value
    except Exception as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for key, value in worst.items():
        print(f"{key} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
