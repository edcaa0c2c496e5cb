# ============================================================================
# model.py: parameters, runs and figures of the real-number model
# ============================================================================
"""Usage: python3 -m parlad.model params --out FILE [--ideal | --corner C]
       python3 -m parlad.model figures --dir DIR --header FILE --netlist FILE --vdd V --f0 HZ
       python3 -m parlad.model thd|spectrum [--corner C] [--out build/model]

Capacitor counts come from circuits/int*.spice, each unit at the value that
the kit draws for it on the corner's header, and the OTA figures from
benches/ota_block.sp at the corner; the model is model/parlad_model.sv.
"""
import argparse
import math
import re
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from parlad import design as dsg
from parlad import loops
from parlad import measure as ms
from parlad import netlist as net
from parlad import post
from parlad import sizing
from parlad import spice

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
BLOCK_DECK = ROOT / "benches" / "ota_block.sp"
RESPONSE_DECK = ROOT / "benches" / "response.sp"
SOURCES = [ROOT / "model" / "parlad_model.sv", ROOT / "model" / "parlad_model_tb.sv"]

# ---------------------------------------------------------------- capacitors
UNIT = 50e-15                                  # main unit of parlad.design
UNIT_SIDE = float(net.fmt_um(net.side_um(UNIT))[:-1])
CAP_AREA_TYPICAL = 1.5e-15                     # F/um2, cap_typ
CAP_EDGE = 40e-18                              # F/um, CJSW of cmim_core at every corner
PHASE_OF_CLOCK = {"p1": 1, "p1e": 1, "p2": 2, "p2e": 2}
TRIM_BITS = dsg.TRIM_BITS

# The drawn INT1 has wiring in parallel with each input branch, which its
# schematic lacks; runs that stand for the transistors add it to C0.
INPUT_WIRING = dsg.INPUT_WIRING

# ---------------------------------------------------------------- OTAs and timing
WINDOW = sizing.WINDOW                         # settling window a phase
SUMMING_CAP = sizing.OTA_INPUT_CAP             # gate and junctions at each summing node
IDEAL = 1e30                                   # gain, bandwidth and swing of an ideal OTA
TRANSFER_PHASE = {"INT1": "p1", "INT2": "p1", "INT3": "p1", "INT4": "p2", "INT5": "p2"}
OTA_FIGURES = ("offset", "swing", "gain_db", "gbw")

# ---------------------------------------------------------------- records
RATE = post.RATE
PERIOD = post.PERIOD
CLOCK_START = 20e-9                            # first rising clock edge of the harness
TONE_AMPLITUDE = 0.1                           # V peak a side, as the trim bench
SETTLE_PERIODS = 600                           # band-edge poles of radius 0.975 fall below 1e-6
TONE_PERIODS = 200                             # ten periods of 200 kHz


class ModelError(ms.MeasurementError):
    pass


# ============================================================================
# Capacitor counts from the integrator netlists
# ============================================================================
@dataclass
class Cell:
    """One cap_cmim of a branch half; bit is the trim bit that switches it in, or None."""
    w: float
    l: float
    bit: object = None
    nets: tuple = ()

    def value(self, area=CAP_AREA_TYPICAL):
        return area * self.w * self.l + CAP_EDGE * 2 * (self.w + self.l)


@dataclass
class Branch:
    integrator: str
    kind: str
    source: str
    sign: int
    halves: dict = field(default_factory=lambda: {"P": [], "N": []})

    @property
    def name(self):
        if self.kind == "feedback":
            return f"{self.integrator.lower()}_feedback"
        return f"{self.integrator.lower()}_{self.kind}_{self.source}"

    @property
    def trim(self):
        return any(cell.bit is not None for half in self.halves.values() for cell in half)


SWITCH_LINE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s+\S+\s+tgate\b", re.I)
CODE_SWITCH = re.compile(r"^X\S+\s+(\S+)\s+code(\d+)\s+(\S+)\s+\S+\s+sg13_hv_nmos\b", re.I)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.I | re.M)


# ---------------------------------------------------------------- cap_cmim lines
def cap_line(line):
    """The shared cap_cmim reader of parlad.netlist, its errors raised as ModelError."""
    try:
        return net.cap_line(line)
    except net.CapLineError as error:
        raise ModelError(str(error)) from None


def joined_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def source_map(circuits=CIRCUITS):
    """For each integrator, its ports as (node, polarity): node 'in' or an integrator's state."""
    circuits = Path(circuits)
    top = (circuits / "parlad.spice").read_text()
    match = SUBCKT.search(top)
    if not match:
        raise ModelError("parlad.spice has no .subckt line")
    top_ports = match.group(2).split()
    instances = {}
    for line in joined_lines(top):
        words = line.split()
        if words and words[0].upper().startswith("X") and re.fullmatch(r"int\d", words[-1].lower()):
            instances[words[-1].upper()] = words[1:-1]
    if sorted(instances) != sorted(dsg.INTEGRATORS):
        raise ModelError(f"parlad.spice instantiates {sorted(instances)}, expected every integrator once")
    ports = {}
    for name, nets in instances.items():
        found = SUBCKT.search((circuits / f"{name.lower()}.spice").read_text())
        if not found or len(found.group(2).split()) != len(nets):
            raise ModelError(f"{name}: its ports and the instance in parlad.spice disagree")
        ports[name] = dict(zip(found.group(2).split(), nets))
    outputs = {}
    for name, mapping in ports.items():
        node = dsg.INTEGRATORS[name][0]
        outputs[mapping["outp"]] = (node, "p")
        outputs[mapping["outn"]] = (node, "n")
    inputs = {top_ports[0]: ("in", "p"), top_ports[1]: ("in", "n")}
    result = {}
    for name, mapping in ports.items():
        result[name] = {}
        for port, wire in mapping.items():
            if wire in outputs:
                result[name][port] = outputs[wire]
            elif wire in inputs:
                result[name][port] = inputs[wire]
    return result


def integrator_branches(text, name, sources, blocks=None):
    """The signal capacitors of one integrator netlist, grouped into branches.

    sources maps the integrator's ports to (node, polarity). The p half has
    the summing node sumn and the output outp; the n half mirrors it.
    """
    flat = net.flatten(text, blocks)
    hier = net.unflatten(flat)
    switches = []
    for line in joined_lines(hier):
        if m := SWITCH_LINE.match(line):
            switches.append((m.group(2).lower(), m.group(3).lower(), m.group(4).lower()))
    plates = {}
    for line in joined_lines(flat):
        if m := CODE_SWITCH.match(line):
            plates[m.group(3).lower()] = (m.group(1).lower(), int(m.group(2)))
    caps = [found for line in joined_lines(flat) if (found := cap_line(line))]

    def met(node):
        """Phase -> the node that the plate meets through a switch."""
        found = {}
        for a, b, clock in switches:
            if node in (a, b):
                if clock not in PHASE_OF_CLOCK:
                    raise ModelError(f"{name}: switch on {node} driven by {clock}")
                phase = PHASE_OF_CLOCK[clock]
                other = b if a == node else a
                if phase in found and found[phase] != other:
                    raise ModelError(f"{name}: {node} meets {found[phase]} and {other} in phase {phase}")
                found[phase] = other
        return found

    own = dsg.INTEGRATORS[name][0]
    branches = {}
    for half, summing, output, polarity in (("P", "sumn", "outp", "p"), ("N", "sump", "outn", "n")):
        rights = {}
        for a, b, clock in switches:
            if summing in (a, b):
                rights[b if a == summing else a] = PHASE_OF_CLOCK[clock]
        for cap_name, a, b, w, l in caps:
            ends = {a, b}
            bit = None
            if ends == {summing, output}:
                key, kind, source, source_polarity = ("feedback", own), "feedback", own, polarity
            elif summing in ends:
                port = (ends - {summing}).pop()
                if port not in sources:
                    raise ModelError(f"{name}: {cap_name} joins {summing} to {port}, which is no signal port")
                source, source_polarity = sources[port]
                kind = "unswitched"
                key = (kind, source)
            else:
                right = next((n for n in (a, b) if n in rights), None)
                if right is None:
                    plate = next((n for n in (a, b) if n in plates and plates[n][0] in rights), None)
                    if plate is None:
                        continue
                    right, bit = plates[plate][0], plates[plate][1]
                    left = b if a == plate else a
                elif a in rights and b in rights:
                    raise ModelError(f"{name}: {cap_name} joins two right plates")
                else:
                    left = b if a == right else a
                transfer = rights[right]
                left_met = met(left)
                sampling = [p for p, node in left_met.items() if node != "vcm"]
                if len(sampling) != 1 or len(left_met) != 2:
                    raise ModelError(f"{name}: left plate {left} of {cap_name} is not switched "
                                     f"between a source and vcm")
                port = left_met[sampling[0]]
                if port == output:
                    source, source_polarity = own, polarity
                elif port in sources:
                    source, source_polarity = sources[port]
                else:
                    raise ModelError(f"{name}: {cap_name} samples {port}, which is no signal port")
                if sampling[0] == transfer:
                    kind = "damping" if source == own else "direct"
                else:
                    kind = "delayed"
                    if transfer != 2:
                        raise ModelError(f"{name}: delayed branch {cap_name} transfers in phi1")
                if kind in ("direct", "damping") and transfer != 1:
                    raise ModelError(f"{name}: direct branch {cap_name} transfers in phi2")
                key = (kind, source)
            crossed = source_polarity != polarity
            natural = +1 if kind == "delayed" else -1
            sign = -natural if crossed else natural
            if kind == "feedback":
                sign = +1
            branch = branches.setdefault(key, Branch(name, kind, source, sign))
            if branch.sign != sign:
                raise ModelError(f"{name}: the halves of its {kind} branch from {source} are not mirrored")
            branch.halves[half].append(Cell(w, l, bit, (a, b)))
    for branch in branches.values():
        if not branch.halves["P"] or not branch.halves["N"]:
            raise ModelError(f"{name}: its {branch.kind} branch from {branch.source} has one half only")
    if ("feedback", own) not in branches:
        raise ModelError(f"{name}: no feedback capacitor between {own} and its summing nodes")
    return list(branches.values())


def read_branches(circuits=CIRCUITS):
    """Every branch of the five integrators, read from the netlists."""
    circuits = Path(circuits)
    sources = source_map(circuits)
    blocks = net.read_blocks(folder=circuits)
    out = []
    for name in dsg.INTEGRATORS:
        text = (circuits / f"{name.lower()}.spice").read_text()
        out += integrator_branches(text, name, sources[name], blocks)
    return out


def cap_area(header):
    """cap_carea of the corner that the header's cornerCAP section sets."""
    found = re.findall(r"(?mi)^\.lib\s+(\S*cornerCAP\.lib)\s+(\S+)", header)
    if len(found) != 1:
        raise ModelError("the header has no single cornerCAP section")
    path, section = Path(found[0][0]), found[0][1]
    if not path.exists():
        raise ModelError(f"{path} is missing")
    body = re.search(rf"(?ims)^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl", path.read_text())
    value = body and re.search(r"(?im)^\.param\s+cap_carea\s*=\s*(\S+)", body.group(1))
    if not value:
        raise ModelError(f"no cap_carea in section {section} of {path}")
    return net.evaluate(value.group(1), {})


def unit_value(area):
    return Cell(UNIT_SIDE, UNIT_SIDE).value(area)


def half_values(branch, area, errors=None):
    """(cell, value) of every cell of each half, with its drawn error."""
    out = {}
    for half in ("P", "N"):
        cells = branch.halves[half]
        drawn = errors[(branch.name, half)] if errors else np.zeros(len(cells))
        values = np.array([c.value(area) for c in cells]) * (1 + drawn)
        out[half] = list(zip(cells, values))
    return out


def branch_units(branch, area=CAP_AREA_TYPICAL, errors=None):
    """Signed count of a branch in main units, the mean of its two halves."""
    halves = half_values(branch, area, errors)
    total = np.mean([sum(v for _, v in halves[h]) for h in ("P", "N")])
    return branch.sign * total / unit_value(area)


def counts(branches, area=CAP_AREA_TYPICAL, errors=None, whole=False, wiring=0.0):
    """Model counts: main units with their sign, the trim branches in LSB units.

    errors holds the relative error of every cell (kit_errors), or None for
    nominal values. A differential signal sees the mean of the two halves.
    whole rounds the main-unit counts to integers, as the design sets them.
    wiring (F) is added to C0 of every trim branch.
    """
    out = {}
    lsb = None
    for branch in branches:
        if not branch.trim:
            units = branch_units(branch, area, errors)
            if whole:
                if abs(units - round(units)) > 0.05:
                    raise ModelError(f"{branch.name}: {units:.3f} units is not a whole count")
                units = round(units)
            out[branch.name] = units
            continue
        halves = half_values(branch, area, errors)
        sides = {(c.w, c.l) for half in halves.values() for c, _ in half}
        if len(sides) != 1:
            raise ModelError(f"{branch.name}: trim cells of more than one size")
        lsb = Cell(*sides.pop()).value(area)
        groups = {"c0": None, **{f"bit{b}": b for b in range(TRIM_BITS)}}
        for label, bit in groups.items():
            total = np.mean([sum(v for c, v in halves[h] if c.bit == bit) for h in ("P", "N")])
            out[f"{branch.name}_{label}"] = branch.sign * (total + (wiring if bit is None else 0.0)) / lsb
    if lsb is None:
        raise ModelError("no trim branch in the integrators")
    out["trim_lsb"] = lsb / unit_value(area)
    return out


# ============================================================================
# The kit's draw of every capacitor
# ============================================================================
# The kit draws the mismatch of each cap_cmim from one seeded sequence while
# ngspice reads the deck, so a unit's draw depends on every draw before it.
# The draw is therefore read from the response bench's own deck on the same
# header and netlist, with its analyses taken out, and matches the transistor
# run of that sample unit for unit.
DUT = "xdut"                                   # the filter's instance in benches/harness.inc
DRAWN = ("scale", "w", "l")                    # kit's mismatch factor and sides (um) of its capacitor
ANALYSIS = re.compile(r"^\.(tran|op|ac|dc|noise|tf|pz|sens|disto|four|meas|measure|print|plot|save|probe|end)\b",
                      re.I)
DRAWN_LINE = re.compile(r"^@c\.(\S+)\.c1\[(\w+)\]\s*=\s*(\S+)\s*$", re.M)


def bench_deck(header, netlist, circuits=CIRCUITS):
    """The response bench's deck on the header and netlist; leaf cells that the netlist lacks come from circuits/."""
    from parlad import filterbench           # imports this module

    text = filterbench.deck("response", header, netlist, filterbench.ATTEMPTS[0], root=ROOT)
    defined = spice.defined_subckts(netlist) if Path(netlist).exists() else set()
    missing = []
    for line in RESPONSE_DECK.read_text().splitlines():
        m = re.match(r"^\.include\s+circuits/(\S+)\.spice", line, re.I)
        if m and m.group(1) not in filterbench.LEVELS and m.group(1) not in defined:
            missing.append(f".include {Path(circuits).resolve() / (m.group(1) + '.spice')}")
    lines = text.splitlines()
    at = lines.index(f".include {netlist}") + 1
    return "\n".join(lines[:at] + missing + lines[at:]) + "\n"


def draw_deck(deck, paths):
    """A deck without its analyses, measures and control section, which prints the draw of each cap_cmim path.

    ngspice's device listing cuts long instance names, so every capacitor is
    printed by its own name.
    """
    out, dropping, control = [], False, False
    for number, line in enumerate(deck.splitlines()):
        head = line.strip()
        if number == 0:
            out.append(line)
            continue
        if control:
            control = not head.lower().startswith(".endc")
            continue
        if head.lower().startswith(".control"):
            control = True
            continue
        if head.startswith("+") and dropping:
            continue
        dropping = bool(ANALYSIS.match(head))
        if not dropping:
            out.append(line)
    prints = ["print " + " ".join(f"@c.{path}.c1[{key}]" for key in DRAWN) for path in paths]
    # quit ends the run before batch mode asks for an analysis
    return "\n".join(out + [".control", *prints, "quit", ".endc", ".end"]) + "\n"


def read_draws(log, paths):
    """Path -> (scale, w, l) of every cap_cmim asked for; a missing, doubled or garbled value raises."""
    found = {}
    for path, key, text in DRAWN_LINE.findall(log):
        path = path.lower()
        if key not in DRAWN:
            continue
        if (path, key) in found:
            raise ModelError(f"draw run: {key} of {path} is printed twice")
        try:
            value = float(text)
        except ValueError:
            raise ModelError(f"draw run: {key} of {path} is {text!r}")
        if not (math.isfinite(value) and value > 0):
            raise ModelError(f"draw run: {key} of {path} is {value}")
        found[(path, key)] = value
    draws = {}
    for path in paths:
        missing = [key for key in DRAWN if (path.lower(), key) not in found]
        if missing:
            raise ModelError(f"draw run: no {', '.join(missing)} of {path}")
        draws[path] = tuple(found[(path.lower(), key)] for key in DRAWN)
    return draws


def integrator_instances(circuits=CIRCUITS):
    """Instance name in parlad.spice of every integrator, in lower case."""
    found = {}
    for line in joined_lines((Path(circuits) / "parlad.spice").read_text()):
        words = line.split()
        if words and words[0].upper().startswith("X") and re.fullmatch(r"int\d", words[-1].lower()):
            found[words[-1].upper()] = words[0].lower()
    if sorted(found) != sorted(dsg.INTEGRATORS):
        raise ModelError(f"parlad.spice instantiates {sorted(found)}, expected every integrator once")
    return found


def subckt_body(text, name):
    """Lines of one .subckt in a netlist text, or None when the text does not define it."""
    m = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b", text)
    return joined_lines(m.group(0)) if m else None


def defines(netlist, name):
    """Whether a cell netlist defines the subcircuit, as a drawn INT1 arrives extracted."""
    return Path(netlist).exists() and name.lower() in spice.defined_subckts(netlist)


def simulated_caps(netlist, circuits=CIRCUITS):
    """(integrator, path, nets, w, l) of every cap_cmim of the integrators as ngspice reads them.

    An integrator comes from the netlist when it defines it (INT1 extracted),
    else from circuits/, as the bench deck takes it.
    """
    instances = integrator_instances(circuits)
    cells_text = Path(netlist).read_text() if Path(netlist).exists() else ""
    out = []
    for name in dsg.INTEGRATORS:
        body = subckt_body(cells_text, name.lower())
        if body is None:
            body = subckt_body((Path(circuits) / f"{name.lower()}.spice").read_text(), name.lower())
        if body is None:
            raise ModelError(f"no .subckt {name.lower()} in {netlist} or circuits/")
        for line in body:
            if found := cap_line(line):
                cap, a, b, w, l = found
                out.append((name, f"{DUT}.{instances[name]}.{cap.lower()}", frozenset((a, b)), w, l))
    return out


def kit_errors(branches, caps, draws):
    """Relative error of every cell of the branches, from the drawn caps.

    Units that join the same two nets at the same size are in parallel, so
    they are matched by nets and size. Every cell must find exactly one drawn
    unit, and no drawn unit of such a group may be left over.
    """
    pools = {}
    for name, path, nets, w, l in caps:
        scale, drawn_w, drawn_l = draws[path]
        if not (math.isclose(drawn_w, w, rel_tol=1e-5) and math.isclose(drawn_l, l, rel_tol=1e-5)):
            raise ModelError(f"{path} is {w:g} x {l:g} um in the netlist, {drawn_w:g} x {drawn_l:g} um in the run")
        pools.setdefault((name, nets, round(w, 4), round(l, 4)), []).append(scale)
    errors, used = {}, set()
    for branch in branches:
        for half in ("P", "N"):
            values = []
            for cell in branch.halves[half]:
                key = (branch.integrator, frozenset(cell.nets), round(cell.w, 4), round(cell.l, 4))
                if not pools.get(key):
                    raise ModelError(f"{branch.name}: fewer drawn units between {' and '.join(sorted(cell.nets))} "
                                     f"({cell.w:g} um) than the schematic has")
                values.append(pools[key].pop())
                used.add(key)
            errors[(branch.name, half)] = np.array(values) - 1.0
    for key in used:
        if pools[key]:
            raise ModelError(f"{key[0]}: {len(pools[key])} more units between {' and '.join(sorted(key[1]))} "
                             f"in the netlist than in the schematic")
    return errors


def kit_draw(folder, header, netlist, branches, circuits=CIRCUITS):
    """Relative error of every cell as the kit draws it on the header: one ngspice run, no analysis."""
    caps = simulated_caps(netlist, circuits)
    paths = [path for _, path, *_ in caps]
    try:
        log = spice.run_in(folder, draw_deck(bench_deck(header, netlist, circuits), paths))
    except spice.SimulationError as error:
        raise ModelError(str(error))
    return kit_errors(branches, caps, read_draws(log, paths))


def largest_error_pct(errors):
    return 100 * max(float(np.max(np.abs(values))) for values in errors.values() if len(values))


# ============================================================================
# Block runs: the five OTAs at the corner
# ============================================================================
def block_deck(header, netlist, circuits=CIRCUITS):
    """benches/ota_block.sp with the corner's header and cells and each OTA's own network."""
    networks = loops.networks(circuits)
    values = {}
    for k, name in enumerate(dsg.INTEGRATORS, 1):
        entry = networks[(name, TRANSFER_PHASE[name])]
        values[f"itail{k}"] = entry["itail"]
        values[f"cf{k}"] = f"{entry['cf']:.5e}"
        values[f"cin{k}"] = f"{entry['cin']:.5e}"
        values[f"cload{k}"] = f"{max(entry['cload'], 1e-15):.5e}"
    lines = BLOCK_DECK.read_text().splitlines()
    out = [lines[0], header] + loops.includes(netlist, circuits)
    defined = spice.defined_subckts(netlist) if Path(netlist).exists() else set()
    for line in lines[1:]:
        if m := re.match(r"^\.include\s+(\S+)", line, re.I):
            if Path(m.group(1)).stem in defined:
                continue
            line = f".include {ROOT / m.group(1)}"
        if re.match(r"^\.param\s+itail\d", line, re.I):
            k = re.match(r"^\.param\s+itail(\d)", line, re.I).group(1)
            line = f".param itail{k}={values['itail' + k]} cf{k}={values['cf' + k]} " \
                   f"cin{k}={values['cin' + k]} cload{k}={values['cload' + k]}"
        out.append(line)
    return "\n".join(out) + "\n"


def read_block_log(log):
    """Per OTA: gain (V/V), gbw (Hz), offset (V) and swing (V differential peak)."""
    def figure(key):
        found = re.findall(rf"(?m)^{key}\s*=\s*(\S+)\s*$", log)
        try:
            value = float(found[-1])
        except (IndexError, ValueError):
            raise ModelError(f"block run: {key} is missing or garbled")
        if not math.isfinite(value):
            raise ModelError(f"block run: {key} is {value}")
        return value

    out = {}
    for k, name in enumerate(dsg.INTEGRATORS, 1):
        found = {key: figure(f"int{k}_{key}") for key in OTA_FIGURES}
        if found["gbw"] <= 0:
            raise ModelError(f"block run: the gain of {name} never crosses 0 dB")
        if found["gain_db"] <= 0:
            raise ModelError(f"block run: {name} has no gain ({found['gain_db']:.1f} dB)")
        if found["swing"] <= 0:
            raise ModelError(f"block run: {name} has no output swing ({found['swing']:.3f} V)")
        if abs(found["offset"]) > 0.1:
            raise ModelError(f"block run: {name} has an offset of {found['offset'] * 1e3:.1f} mV")
        out[name] = {"gain": 10 ** (found["gain_db"] / 20), "gbw": found["gbw"],
                     "offset": found["offset"], "swing": found["swing"]}
    return out


def block_figures(folder, header, netlist, circuits=CIRCUITS):
    """Run the block deck in folder and read it."""
    try:
        log = spice.run_in(folder, block_deck(header, netlist, circuits))
    except spice.SimulationError as error:
        raise ModelError(str(error))
    return read_block_log(log)


def at_trim_point(header, vdd=3.3, vddd=1.2, temp=27.0):
    """The corner's header moved to the trim point: same process, passives and seed."""
    text = re.sub(r"(?m)^\.temp .*$", f".temp {temp:g}", header)
    text = re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={vdd:g}", text)
    text = re.sub(r"(?m)^\.param vddd=.*$", f".param vddd={vddd:g}", text)
    return text


def ideal_otas():
    return {name: {"gain": IDEAL, "gbw": IDEAL, "offset": 0.0, "swing": IDEAL} for name in dsg.INTEGRATORS}


# ============================================================================
# Parameter file
# ============================================================================
def params_text(capacitors, otas, window=WINDOW, note=""):
    """The model's parameter file from counts and per-OTA figures."""
    def row(name, value):
        return f"{name:24s} {value:.9g}"

    lines = ["# parlad_model parameters" + (f": {note}" if note else ""),
             "# capacitors in main units, trim branches in LSB units, signed as their charge"]
    lines += [row(name, capacitors[name]) for name in sorted(capacitors)]
    lines.append("# OTAs: gain V/V, gbw Hz, offset V, swing V differential peak, summing node in main units")
    unit = unit_value(CAP_AREA_TYPICAL)
    for k, name in enumerate(dsg.INTEGRATORS, 1):
        for key in ("gain", "gbw", "offset", "swing"):
            lines.append(row(f"int{k}_{key}", otas[name][key]))
        lines.append(row(f"int{k}_cpar", SUMMING_CAP / unit))
    lines.append(row("window", window))
    return "\n".join(lines) + "\n"


def write_params(path, capacitors, otas, window=WINDOW, note=""):
    Path(path).write_text(params_text(capacitors, otas, window, note))


# ============================================================================
# Icarus runs
# ============================================================================
def compile_model(folder):
    """model.vvp in folder; a missing simulator or a failed compile raises."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "model.vvp"
    proc = subprocess.run(["iverilog", "-g2012", "-o", str(target), *map(str, SOURCES)],
                          capture_output=True, text=True)
    if proc.returncode != 0 or not target.exists():
        raise ModelError(f"iverilog failed: {(proc.stdout + proc.stderr).strip()[:400]}")
    return target


def read_output(path, count):
    """Output samples of a model run; a missing, short or garbled file raises."""
    path = Path(path)
    if not path.exists():
        raise ModelError(f"model output {path} is missing")
    lines = path.read_text().splitlines()
    if not lines or not re.fullmatch(r"done \d+", lines[-1].strip()):
        raise ModelError(f"{path}: the run did not finish")
    if int(lines[-1].split()[1]) != count or len(lines) != count + 1:
        raise ModelError(f"{path}: {len(lines) - 1} samples for {count} inputs")
    values = np.empty(count)
    for number, line in enumerate(lines[:-1]):
        parts = line.split()
        try:
            index, value = int(parts[0]), float(parts[1])
        except (ValueError, IndexError):
            raise ModelError(f"{path}:{number + 1}: garbled line {line[:60]!r}")
        if index != number or len(parts) != 2 or not math.isfinite(value):
            raise ModelError(f"{path}:{number + 1}: garbled line {line[:60]!r}")
        values[number] = value
    return values


def run_model(folder, executable, params, stimulus, code=dsg.TRIM_NOMINAL):
    """One model run in folder: params text, stimulus samples (one a period), code."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model.params").write_text(params)
    (folder / "stimulus.txt").write_text("".join(f"{x:.15e}\n" for x in stimulus))
    output = folder / "vout.txt"
    if output.exists():
        output.unlink()
    proc = subprocess.run(["vvp", "-n", str(Path(executable).resolve()), f"+code={int(code)}"],
                          cwd=folder, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (folder / "run.log").write_text(log)
    if proc.returncode != 0 or "FATAL" in log.upper() or "ERROR" in log.upper():
        raise ModelError(f"model run failed in {folder}: {log.strip()[:400]}")
    return read_output(output, len(stimulus))


def cpu_seconds():
    """CPU time of this process and of every simulator that it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


# ============================================================================
# Stimuli and readings
# ============================================================================
def sample_times(count):
    """Ends of phi1 after the harness's first rising clock edge."""
    return CLOCK_START + PERIOD / 2 + PERIOD * np.arange(count)


def multitone_tones(deck=RESPONSE_DECK):
    """(frequency, phase in degrees, peak a side) of every tone of the response deck."""
    text = Path(deck).read_text()
    amp = re.search(r"(?mi)^\.param\s+amp\s*=\s*(\S+)", text)
    if not amp:
        raise ModelError(f"{deck}: no amp parameter")
    amplitude = net.evaluate(amp.group(1), {})
    tones = []
    for m in re.finditer(r"(?mi)^VT\d+\s+\S+\s+\S+\s+sin\(0\s+\{amp\}\s+(\S+)\s+0\s+0\s+(\S+)\)", text):
        tones.append((net.evaluate(m.group(1), {}), float(m.group(2)), amplitude))
    if len(tones) != len(post.RESPONSE_TONES):
        raise ModelError(f"{deck}: {len(tones)} tones, expected {len(post.RESPONSE_TONES)}")
    return tones


def multitone(count, tones):
    """Differential input of the response deck (twice a side) at the sampling instants."""
    t = sample_times(count)
    return sum(2 * a * np.sin(2 * math.pi * f * t + math.radians(p)) for f, p, a in tones)


def response_window():
    """Sample indices of the transistor bench's fit: input from history periods ahead of 5.5 us."""
    history = max(post.FIT_TAPS, post.CHECK_TAPS)
    times = sample_times(400)
    first = int(np.argmax(times > post.RESPONSE_START - history * PERIOD))
    return first, history, first + history + post.RESPONSE_SAMPLES


def fitted_response(vin, vout):
    """f0 (Hz) and 200 kHz gain (dB) fitted with the transistor bench's own code."""
    first, history, stop = response_window()
    estimate = post.response_estimate(vin[first:stop], vout[first + history:stop], post.design_pole_pairs(),
                                      post.FIT_TAPS, post.FIT_DRIFT)
    return estimate["f0"], estimate["db"][200e3]


def tone_gain_db(executable, folder, params, code, f=200e3):
    """Gain of a steady tone read from a long clean record."""
    count = SETTLE_PERIODS + TONE_PERIODS
    t = sample_times(count)
    vin = 2 * TONE_AMPLITUDE * np.sin(2 * math.pi * f * t)
    vout = run_model(folder, executable, params, vin, code)
    tone_in = ms.tone(vin[-TONE_PERIODS:], f, RATE)
    tone_out = ms.tone(vout[-TONE_PERIODS:], f, RATE)
    return 20 * math.log10(abs(tone_out) / abs(tone_in))


def centre_khz(executable, folder, params, code):
    """Centre frequency of the model on the response bench's multitone, in kHz."""
    _, _, stop = response_window()
    vin = multitone(stop, multitone_tones())
    vout = run_model(folder, executable, params, vin, code)
    f0, _ = fitted_response(vin, vout)
    return f0 / 1e3


# ============================================================================
# The model against a transistor run
# ============================================================================
def model_figures(folder, header_text, netlist, vdd, vddd, transistor_f0_hz):
    """Block runs and the capacitors' draw at the corner, then the model on the response bench's multitone.

    vdd and vddd must be those that the header sets; the model itself has
    no supply but through the OTA figures.
    """
    folder = Path(folder) / "model"
    given = re.findall(r"(?m)^\.param vdd=(\S+)", header_text)
    if not given or not math.isclose(float(given[-1]), vdd, rel_tol=1e-6):
        raise ModelError(f"the header's vdd is {given[-1] if given else None}, the corner's is {vdd}")
    start = cpu_seconds()
    otas = block_figures(folder / "blocks", header_text, netlist)
    branches = read_branches()
    errors = kit_draw(folder / "draws", header_text, netlist, branches)
    capacitors = counts(branches, cap_area(header_text), errors, wiring=INPUT_WIRING)
    params = params_text(capacitors, otas, note="response bench corner, capacitors as the kit draws them")
    executable = compile_model(folder)
    f0 = centre_khz(executable, folder / "multitone", params, dsg.TRIM_NOMINAL)
    cpu = cpu_seconds() - start
    return {"model_f0_khz": f0, "model_f0_err_pct": 100 * abs(f0 * 1e3 / transistor_f0_hz - 1),
            "model_cap_draw_pct": largest_error_pct(errors), "model_cpu_s": cpu}


# ============================================================================
# Long records on the model
# ============================================================================
# Corners of the specification for runs outside signoff: process, VDD, temperature, VDDD
CORNERS = {"tt": ("tt", 3.3, 27.0, 1.2), "ss_cold": ("ss", 3.0, -40.0, 1.08),
           "ss_hot": ("ss", 3.0, 85.0, 1.08), "ff_hot": ("ff", 3.6, 85.0, 1.32)}
OWN_CELLS = ("tgate", "cmfb", "ota", "bias")
THD_LEVELS_VPP = [0.2 * k for k in range(1, 13)]
THD_PERIODS = 2000                             # 100 periods of 200 kHz
SPECTRUM_VPP = 1.6
SPECTRUM_PERIODS = 16000                       # 800 periods of 200 kHz, 250 Hz bins
HARMONICS = 9                                  # 1.8 MHz, the last below fs/2


def corner_params(corner, folder):
    """Parameters from block runs of the tree's cells at one corner, no mismatch."""
    if corner not in CORNERS:
        raise ModelError(f"unknown corner {corner}; choose from {', '.join(CORNERS)}")
    process, vdd, temp, vddd = CORNERS[corner]
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = spice.header(process, temp) + f".options method=gear reltol=1e-3\n.param vdd={vdd:g}\n" \
                                           f".param vddd={vddd:g}\n"
    cells = folder / "cells.spice"
    cells.write_text("".join((CIRCUITS / f"{name}.spice").read_text() for name in OWN_CELLS))
    otas = block_figures(folder / "blocks", header, cells)
    capacitors = counts(read_branches(), cap_area(header), wiring=INPUT_WIRING)
    return params_text(capacitors, otas, note=f"{corner}, no mismatch")


def tone_record(executable, folder, params, amplitude, periods, f=200e3, code=dsg.TRIM_NOMINAL):
    """Output of a settled tone of the given differential peak, the last periods samples."""
    t = sample_times(SETTLE_PERIODS + periods)
    vin = amplitude * np.sin(2 * math.pi * f * t)
    return run_model(folder, executable, params, vin, code)[-periods:]


def distortion_db(record, f=200e3):
    tones = [abs(ms.tone(record, h * f, RATE)) for h in range(1, HARMONICS + 1)]
    if tones[0] <= 0:
        raise ModelError("no fundamental in the record")
    power = sum(a ** 2 for a in tones[1:])
    return 10 * math.log10(max(power, 1e-300) / tones[0] ** 2), 2 * tones[0]


def thd_sweep(executable, folder, params):
    """(target Vpp, output Vpp, THD dB) over the output levels of THD_LEVELS_VPP."""
    gain = 10 ** (tone_gain_db(executable, Path(folder) / "gain", params, dsg.TRIM_NOMINAL) / 20)
    rows = []
    for level in THD_LEVELS_VPP:
        record = tone_record(executable, Path(folder) / f"thd_{level:.1f}", params, level / 2 / gain, THD_PERIODS)
        thd, out_vpp = distortion_db(record)
        rows.append((level, out_vpp, thd))
    return rows


def spectrum(executable, folder, params):
    """(frequency Hz, level dBc) of a 1.6 Vpp output, and its THD and SFDR."""
    gain = 10 ** (tone_gain_db(executable, Path(folder) / "gain", params, dsg.TRIM_NOMINAL) / 20)
    record = tone_record(executable, Path(folder) / "spectrum", params, SPECTRUM_VPP / 2 / gain, SPECTRUM_PERIODS)
    record = record - np.mean(record)
    bins = np.abs(np.fft.rfft(record)) * 2 / len(record)
    freqs = np.fft.rfftfreq(len(record), 1 / RATE)
    carrier = int(np.argmax(bins))
    levels = 20 * np.log10(np.maximum(bins, 1e-300) / bins[carrier])
    spurs = np.delete(levels, carrier)
    thd, out_vpp = distortion_db(record)
    return list(zip(freqs, levels)), {"out_vpp": out_vpp, "thd_db": thd, "sfdr_db": -float(np.max(spurs))}


def write_table(path, title, header, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# {title}", "# " + "  ".join(header)]
    lines += ["  ".join(f"{value:12.6g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# ============================================================================
# Command line
# ============================================================================
def main(argv=None):
    parser = argparse.ArgumentParser(description="parameters, figures and long records of the real-number model")
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("params", help="write a parameter file")
    make.add_argument("--out", required=True)
    make.add_argument("--ideal", action="store_true", help="ideal OTAs and whole counts at typical")
    make.add_argument("--corner", default="tt", help="block runs at this corner unless --ideal")
    make.add_argument("--dir", default="build/model/params", help="folder of the block runs")
    figures = commands.add_parser("figures", help="model f0 against a transistor f0 at one corner")
    figures.add_argument("--dir", required=True)
    figures.add_argument("--header", required=True)
    figures.add_argument("--netlist", required=True)
    figures.add_argument("--vdd", type=float, required=True)
    figures.add_argument("--vddd", type=float, default=1.2)
    figures.add_argument("--f0", type=float, required=True, help="transistor f0 in Hz")
    for name, text in (("thd", "THD against output level"), ("spectrum", "long spectrum at 1.6 Vpp")):
        record = commands.add_parser(name, help=text)
        record.add_argument("--corner", default="tt")
        record.add_argument("--out", default="build/model")
    args = parser.parse_args(argv)
    try:
        if args.command == "params":
            if args.ideal:
                write_params(args.out, counts(read_branches(), whole=True), ideal_otas(),
                             note="ideal OTAs, counts of circuits/int*.spice")
            else:
                Path(args.out).write_text(corner_params(args.corner, args.dir))
            return 0
        if args.command == "figures":
            result = model_figures(args.dir, Path(args.header).read_text(), args.netlist, args.vdd, args.vddd,
                                   args.f0)
        else:
            folder = Path(args.out) / f"{args.command}_{args.corner}"
            start = cpu_seconds()
            params = corner_params(args.corner, folder)
            executable = compile_model(folder)
            if args.command == "thd":
                rows = thd_sweep(executable, folder, params)
                write_table(Path(args.out) / f"thd_{args.corner}.txt", f"model THD at 200 kHz, {args.corner}",
                            ["target_vpp", "out_vpp", "thd_db"], rows)
                result = {f"thd_{level:.1f}vpp_db": thd for level, _, thd in rows}
            else:
                rows, result = spectrum(executable, folder, params)
                write_table(Path(args.out) / f"spectrum_{args.corner}.txt",
                            f"model output spectrum at {SPECTRUM_VPP} Vpp and 200 kHz, {args.corner}",
                            ["freq_hz", "level_dbc"], rows)
            result["cpu_s"] = cpu_seconds() - start
    except (ModelError, ms.MeasurementError, spice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    spice.print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
