# ============================================================================
# netlist.py: integrator subcircuits typed out from the design
# ============================================================================
"""Write circuits/int1.spice .. int5.spice from the capacitor counts of parlad.design.

Usage: python3 -m parlad.netlist [--out circuits] [--check]
"""
import argparse
import math
import re
import sys
from pathlib import Path

from parlad import design as dsg

# ---------------------------------------------------------------- sizing inputs
# Tail current of each OTA, set from the integrator step bench at ss_cold and
# at the crossings (parlad.intstep), not from the estimate of parlad.sizing.
TAIL_CURRENT = {"INT1": "220u", "INT2": "250u", "INT3": "250u", "INT4": "180u", "INT5": "340u"}
TAIL_REASON = "step bench: residual error and slewing at ss_cold and the crossings"
CMFB_CAPS = {"INT1": ("400f", "100f"), "INT2": ("400f", "100f"), "INT3": ("400f", "100f"),
             "INT4": ("400f", "100f"), "INT5": ("400f", "100f")}

CAP_AREA = 1.5e-15        # F/um2, cap_cmim at typical
CAP_EDGE = 40e-18         # F/um of perimeter
RON_WIDTH = 4.8e3         # ohm um of the tgate NMOS at mid-rail, ss_hot, 3.0 V
SWITCH_TAU = 2e-9
WIRE_SUM = "20f"
WIRE_OUT = "50f"

# Integrators drawn in layout: their capacitors are typed out as the unit cells
# that are drawn, so LVS compares like with like and every unit gets its own
# mismatch draw, and the estimated wire loads give way to the extraction.
# The project's own blocks inside them are typed out flat with numeric sizes,
# because the LVS netlist carries no subcircuit parameters.
DRAWN = {"INT1"}
CIRCUITS = Path(__file__).resolve().parent.parent / "circuits"
OWN_BLOCKS = ("ota", "cmfb", "tgate", "trimcap")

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


def capacitor(w, name, plus, minus, units, unit, reason, drawn):
    """One capacitor of whole units. The top plate (PLUS) faces the summing
    node and the bottom plate, with its larger parasitic, the driven side."""
    if not drawn:
        side = side_um(units * unit)
        w.add(f"{name:6s} {plus} {minus} cap_cmim w={fmt_um(side)} l={fmt_um(side)}   $ {reason}")
        return
    side = side_um(unit)
    for k in range(1, units + 1):
        w.add(f"{name}_{k:03d} {plus} {minus} cap_cmim w={fmt_um(side)} l={fmt_um(side)}"
              + (f"   $ {unit * 1e15:.0f} fF cells, {reason}" if k == 1 else ""))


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


def integrator_text(integ, entry, unit, trim_unit, drawn=None):
    """One integrator: OTA, CMFB, switches, capacitors and wire loads.

    drawn=False forces the schematic view that layout/int1.py reads.
    """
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
    ports += ["vcm", "vcmi", "vbias", "vrn", "vrp", "vbp", "ibias", *CLOCKS.split(), "vdd", "vss"]

    w = Writer(name)
    w.add("* " + "=" * 76)
    w.add(f"* {name}.spice: {'backward' if dsg.INTEGRATORS[integ.name][1] == 'backward' else 'forward'}"
          f" Euler integrator {integ.name} of the filter")
    w.add("* " + "=" * 76)
    drawn = integ.name in DRAWN if drawn is None else drawn
    w.add("* Typed out by parlad/netlist.py from the counts of parlad/design.py;")
    w.add("* edit the generator, not this file. Capacitors are whole units of")
    if drawn:
        w.add(f"* {unit * 1e15:.0f} fF (trim array: {trim_unit * 1e15:.2f} fF LSB), each unit on its own as it is")
        w.add("* drawn. The OTA, CMFB, switches and trim array are typed out flat from")
        w.add("* their own files with numeric sizes, because LVS carries no parameters.")
    else:
        w.add(f"* {unit * 1e15:.0f} fF (trim array: {trim_unit * 1e15:.2f} fF LSB), each branch one")
        w.add("* cap_cmim of that many units' area and edge.")
    w.add(f".subckt {name} {' '.join(ports)}")

    cs, cr = CMFB_CAPS[integ.name]
    w.title("amplifier and common-mode loop")
    w.add(f"XOTA   sump sumn outp outn cmfb ibias vrn vrp vbp vdd vss ota itail={TAIL_CURRENT[integ.name]}"
          f"   $ {TAIL_REASON}")
    w.add(f"XCMFB  outp outn cmfb vcm vbias p1 p1b p2 p2b vdd vss cmfb cs={cs} cr={cr}"
          f"   $ Cs a fraction of the OTA load; Cr = Cs/4 refreshes it in a few periods")

    w.title("feedback")
    capacitor(w, "XCFP", "sumn", "outp", entry["feedback"], unit,
              f"{entry['feedback']} units: the integrating capacitor after swing scaling", drawn)
    capacitor(w, "XCFN", "sump", "outn", entry["feedback"], unit, "matched to XCFP", drawn)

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
            capacitor(w, f"XC{index}P", "sumn", feed_p, cnt["units"], unit,
                      f"{cnt['units']} units: the branch's coefficient after scaling and rounding", drawn)
            capacitor(w, f"XC{index}N", "sump", feed_n, cnt["units"], unit, f"matched to XC{index}P", drawn)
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
                w.add(f"XT{index}{half}   {left} {right} {codes} vcmi vdd vss trimcap unit_w={fmt_um(side_um(trim_unit))}"
                      f"   $ {dsg.TRIM_C0} + code LSB, idle bits parked on vcmi")
            else:
                capacitor(w, f"XC{index}{half}", right, left, cnt["units"], unit,
                          f"{cnt['units']} units: the branch's coefficient after scaling and rounding", drawn)

    for group, values in groups.items():
        if not values:
            continue
        total = sum(values)
        wn = switch_width(total)
        rp, rn = f"r{group[:3]}p", f"r{group[:3]}n"
        to_sum, to_vcm = (("p1e", "p1eb"), ("p2e", "p2eb")) if group == "direct" else (("p2e", "p2eb"), ("p1e", "p1eb"))
        w.title(f"right plates, {group} group, {total * 1e12:.2f} pF a side")
        w.add("* The early phases open these first, so the late switches inject no")
        w.add("* signal-dependent charge onto the sampling capacitors. The idle right")
        w.add("* plates sit at vcmi, the summing-node level, so no common-mode charge moves.")
        for rnode, sumnode in ((rp, "sumn"), (rn, "sump")):
            w.add(f"XR{group[:3].upper()}{rnode[-1].upper()}S {rnode} {sumnode} {to_sum[0]} {to_sum[1]} vdd vss tgate "
                  f"wn={fmt_um(wn)} wp={fmt_um(2 * wn)}   $ R_on C <= 2 ns at ss_hot on the group's capacitance")
            w.add(f"XR{group[:3].upper()}{rnode[-1].upper()}V {rnode} vcmi {to_vcm[0]} {to_vcm[1]} vdd vss tgate "
                  f"wn={fmt_um(wn)} wp={fmt_um(2 * wn)}   $ as the summing-node switch")

    if drawn:
        w.add(f".ends {name}")
        return flatten("\n".join(w.lines)), ports
    w.title("estimated wire loads")
    w.add(f"XWSP   sump vss cparasitic c={WIRE_SUM}   $ estimate: about 200 um of Metal2 plus the switch junctions")
    w.add(f"XWSN   sumn vss cparasitic c={WIRE_SUM}   $ as XWSP")
    w.add(f"XWOP   outp vss cparasitic c={WIRE_OUT}   $ estimate: the run to the next integrators and the CMFB")
    w.add(f"XWON   outn vss cparasitic c={WIRE_OUT}   $ as XWOP")
    w.add(f".ends {name}")
    return "\n".join(w.lines) + "\n", ports


# ---------------------------------------------------------------- flat view of the own blocks
SUFFIX = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|[tgkmunpf])?(?![\w.])")
FUNCTIONS = {"max": max, "min": min, "sqrt": math.sqrt, "floor": math.floor, "ceil": math.ceil,
             "abs": abs, "exp": math.exp, "log": math.log}
MICRONS = ("w", "l", "as", "ad", "ps", "pd")
# Each typed-out instance keeps its own line as a comment above its devices.
INSTANCE_MARK = "*> "


def evaluate(text, scope):
    """A SPICE value or {expression} in the scope of subcircuit parameters."""
    expression = text.strip().lower()
    if expression.startswith("{") and expression.endswith("}"):
        expression = expression[1:-1]
    python = NUMBER.sub(lambda m: repr(float(m.group(1) + (m.group(2) or "")) * SUFFIX.get(m.group(3), 1.0)),
                        expression)
    try:
        return float(eval(python, {"__builtins__": {}}, {**FUNCTIONS, **scope}))
    except Exception as error:
        raise ValueError(f"netlist: cannot evaluate {text!r}: {error}") from None


def spice_value(key, value):
    if key in MICRONS:
        return f"{value * 1e6:.6g}u"
    if key in ("ng", "m"):
        return f"{round(value):d}"
    return f"{value:.6g}"


def split_line(line):
    """(words, comment) of one element line; params stay as key=value words."""
    body, _, comment = line.partition("$")
    body = re.sub(r"\s*=\s*", "=", body)
    return body.split(), comment.strip()


# ---------------------------------------------------------------- cap_cmim lines
CAP_MODEL = "cap_cmim"
CAP_SIDES = ("w", "l")
PLAIN_NUMBER = re.compile(r"(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|[tgkmunpf])?", re.I)


class CapLineError(ValueError):
    pass


def plain_um(name, key, text):
    """A length given as a plain SPICE number, in um; an expression or unit text raises."""
    m = PLAIN_NUMBER.fullmatch(text)
    if not m:
        raise CapLineError(f"{name}: {key}={text} is not a plain number")
    # scaled to um in one product, so 89.76u reads as exactly 89.76
    return float(m.group(1) + (m.group(2) or "")) * (SUFFIX.get((m.group(3) or "").lower(), 1.0) * 1e6)


def line_params(name, words, keys):
    """key -> text of the key=value words; a key outside keys, a bare word or a doubled key raises."""
    found = {}
    for word in words:
        key, equals, value = word.partition("=")
        key = key.lower()
        if not equals or key not in keys:
            raise CapLineError(f"{name}: parameter {word!r} is not read")
        if key in found:
            raise CapLineError(f"{name}: {key} is given twice")
        found[key] = value
    missing = [key for key in keys if key not in found]
    if missing:
        raise CapLineError(f"{name}: no {' or '.join(missing)}")
    return found


def cap_line(line):
    """(name, plus, minus, w, l) of a cap_cmim instance with sides in um, or None for any other line.

    Parameters may come in any order. A cap_cmim line with other parameters
    (m, mm_ok, ic), a missing or doubled side or an expression raises, so
    that no unit is dropped or read at the wrong value.
    """
    words, _ = split_line(line)
    if not words or words[0].startswith("*") or CAP_MODEL not in (w.lower() for w in words):
        return None
    name = words[0]
    if len(words) < 4 or words[3].lower() != CAP_MODEL or not name.upper().startswith("X") \
            or any("=" in w for w in words[:3]):
        raise CapLineError(f"not a two-pin cap_cmim instance: {line.strip()[:80]!r}")
    sides = {key: plain_um(name, key, text) for key, text in line_params(name, words[4:], CAP_SIDES).items()}
    return name, words[1].lower(), words[2].lower(), sides["w"], sides["l"]


def read_blocks(names=OWN_BLOCKS, folder=None):
    """Subcircuits of the project's own block files: ports, default params, .param lines and elements."""
    folder = Path(folder) if folder else CIRCUITS
    blocks = {}
    for name in names:
        current = None
        lines = []
        for raw in (folder / f"{name}.spice").read_text().splitlines():
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
        for line in lines:
            words, comment = split_line(line)
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                current = {"ports": [w.lower() for w in words[2:] if "=" not in w],
                           "defaults": [tuple(w.split("=", 1)) for w in words[2:] if "=" in w],
                           "params": [], "elements": []}
                blocks[words[1].lower()] = current
            elif head == ".ends":
                current = None
            elif current is not None and head == ".param":
                current["params"] += [tuple(w.split("=", 1)) for w in words[1:]]
            elif current is not None:
                current["elements"].append((words, comment))
    return blocks


def expand(words, comment, blocks, prefix="", nodes=None, scope=None):
    """Kit-device lines of one element, descending through the project's own subcircuits."""
    nodes, scope = nodes or {}, scope or {}
    positional = [w for w in words if "=" not in w]
    given = [tuple(w.split("=", 1)) for w in words if "=" in w]
    name, pins, model = positional[0], positional[1:-1], positional[-1].lower()
    mapped = [nodes.get(pin.lower(), f"{prefix}{pin}".lower()) if pin != "0" else "0" for pin in pins]
    local = f"{prefix}{name}".upper() if prefix else name
    if model not in blocks:
        values = " ".join(f"{key}={spice_value(key.lower(), evaluate(text, scope))}" for key, text in given)
        return [(local, mapped, model, values, comment)]
    block = blocks[model]
    if len(pins) != len(block["ports"]):
        raise ValueError(f"netlist: {name} gives {len(pins)} pins to {model}, which has {len(block['ports'])}")
    inner = {}
    for key, text in block["defaults"]:
        inner[key.lower()] = evaluate(text, inner)
    for key, text in given:
        inner[key.lower()] = evaluate(text, scope)
    for key, text in block["params"]:
        inner[key.lower()] = evaluate(text, inner)
    ports = dict(zip(block["ports"], mapped))
    devices = []
    for child, note in block["elements"]:
        devices += expand(child, note, blocks, f"{local}_".lower(), ports, inner)
    return devices


def flatten(text, blocks=None):
    """The integrator text with every instance of the project's own blocks typed out as kit devices."""
    blocks = read_blocks() if blocks is None else blocks
    lines = []
    for line in text.splitlines():
        words, comment = split_line(line)
        if not words or not words[0].upper().startswith("X"):
            lines.append(line)
            continue
        positional = [w for w in words if "=" not in w]
        if positional[-1].lower() not in blocks:
            lines.append(line)
            continue
        lines.append(f"{INSTANCE_MARK}{line}")
        for name, pins, model, values, note in expand(words, comment, blocks):
            lines.append(f"{name} {' '.join(pins)} {model} {values}".rstrip() + (f"   $ {note}" if note else ""))
    return "\n".join(lines) + "\n"


def unflatten(text):
    """The hierarchical view of a flattened integrator, for the readers of its branches and switches."""
    lines, parent = [], None
    for line in text.splitlines():
        if line.startswith(INSTANCE_MARK):
            line = line[len(INSTANCE_MARK):]
            parent = line.split()[0].upper() + "_"
        elif parent and line.upper().startswith(parent):
            continue
        else:
            parent = None
        lines.append(line)
    return "\n".join(lines) + "\n"


def write_all(out="circuits", unit=50e-15):
    d = dsg.design(unit)
    out = Path(out)
    ports = {}
    for integ, entry in zip(d.integrators, d.counts):
        text, port_list = integrator_text(integ, entry, d.unit, d.trim_unit)
        (out / f"{integ.name.lower()}.spice").write_text(text)
        ports[integ.name] = port_list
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
