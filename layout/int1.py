# ============================================================================
# int1.py: INT1 arrays, switches, CMFB, OTA and wiring
# ============================================================================
"""Usage: python3 layout/int1.py [--out build/layout]

Writes int1.gds (top cell int1), int1_drawn.spice (the flat INT1 schematic
with the labelled pins as its ports) and tgate.gds (one transmission gate,
top cell tgate).
"""
import argparse
import math
import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from parlad import design as dsg          # noqa: E402
from parlad import netlist as net         # noqa: E402

# ----------------------------------------------------------------------------
# Layers of the kit (libs.tech/klayout/tech/sg13g2.lyp)
# ----------------------------------------------------------------------------
ACTIV    = (1, 0)
GATPOLY  = (5, 0)
CONT     = (6, 0)
METAL1   = (8, 0)
METAL2   = (10, 0)
VIA1     = (19, 0)
VIA2     = (29, 0)
METAL3   = (30, 0)
NWELL    = (31, 0)
TGO      = (44, 0)
VIA3     = (49, 0)
METAL4   = (50, 0)
TEXT     = (63, 0)
VIA4     = (66, 0)
METAL5   = (67, 0)
TOPVIA1  = (125, 0)
TOPMET1  = (126, 0)
TOPVIA2  = (133, 0)
TOPMET2  = (134, 0)

METALS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMET1]
VIAS   = [VIA1, VIA2, VIA3, VIA4, TOPVIA1]
PIN_DATATYPE, TEXT_DATATYPE = 2, 25

# ----------------------------------------------------------------------------
# Wiring dimensions, um
# ----------------------------------------------------------------------------
GRID        = 0.005
VIA         = 0.19     # Via1 to Via4
PAD         = 0.39     # Metal2 to Metal5 landing, just under the wide-metal width
WIRE        = 0.30     # tracks, lanes, buses
PITCH       = 0.60
TOPVIA      = 0.42
TOPVIA_M5   = 0.62     # Metal5 around TopVia1
TOPMET_WIDE = 1.64     # TopMetal1 least width and space
MIM_M5      = 0.60     # Metal5 beyond the MIM edge, drawn by the PCell
MIM_TM1     = 0.34     # TopMetal1 inside the MIM edge, drawn by the PCell
M5_SPACE    = 0.30
DROP_GAP    = 2.0      # channel space between bottom-plate tracks and top-plate drops
SCREEN_GAP  = 1.0      # last drop to the vss screen beyond it
CLOCK_PITCH = 1.2      # clock lines under the rows and in the bundle
CODE_GAP    = 4.0      # last clock line to the first static code line

PCELL_DIR = ROOT / "build" / "layout" / "pcells"


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(cell, x, y, low, high):
    """Vias and landings from metal index low to high (0 = Metal1) at one point."""
    for level in range(low, high + 1):
        if level == 0:
            rect(cell, METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        elif level < 5:
            square(cell, METALS[level], x, y, TOPVIA_M5 if level == 4 and high == 5 else PAD)
        if level < high:
            square(cell, VIAS[level], x, y, TOPVIA if level == 4 else VIA)


def pin(cell, layer, x0, y0, x1, y1, name):
    rect(cell, (layer[0], PIN_DATATYPE), x0, y0, x1, y1)
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer[0], texttype=TEXT_DATATYPE))


# ----------------------------------------------------------------------------
# Kit PCells, made one at a time
# ----------------------------------------------------------------------------
_pcells = {}


def pcell(device, **params):
    """A kit PCell read from its own GDS, made by layout/pcells.py if missing."""
    text = {key: f"{value:g}u" if isinstance(value, float) else str(value) for key, value in sorted(params.items())}
    name = device + "".join(f"_{key}{value}" for key, value in text.items()).replace(".", "p")
    if name in _pcells:
        return _pcells[name]
    path = PCELL_DIR / f"{name}.gds"
    if not path.exists():
        python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
        environment = dict(os.environ)
        environment.setdefault("KLAYOUT_PATH", f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/klayout")
        argv = [python, str(ROOT / "layout" / "pcells.py"), name, device,
                *(f"{key}={value}" for key, value in text.items()), "--out", str(PCELL_DIR)]
        subprocess.run(argv, check=True, env=environment, stdout=subprocess.DEVNULL)
    library = gdstk.read_gds(str(path))
    cell = library.top_level()[0]
    # Pin shapes and texts of the PCell would become stray ports.
    kept = [polygon for polygon in cell.polygons if polygon.datatype != PIN_DATATYPE]
    cell.remove(*cell.polygons)
    cell.remove(*cell.labels)
    cell.add(*kept)
    _pcells[name] = cell
    return cell


def bounds(cell, layer):
    boxes = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer]
    (x0, y0), (x1, y1) = zip(*[b[0] for b in boxes]), zip(*[b[1] for b in boxes])
    return min(x0), min(y0), max(x1), max(y1)


# ----------------------------------------------------------------------------
# Transmission gate
# ----------------------------------------------------------------------------
class Gate:
    """tgate.spice drawn in one row: NMOS main and dummy, then PMOS main and dummy in their own well.

    Gate contacts hang below the devices and drop on Metal3 lanes to the
    clock lines. Side a joins on Metal3 above the devices, side b on Metal2,
    and each leaves upward on a Metal5 riser.
    """

    NMOS_L, PMOS_L = 0.45, 0.40
    WIDTH = 10.8
    FOLD = 16.0        # a wider PMOS is drawn in two fingers, so its far end stays within 20 um of the tap (LU.a)

    @classmethod
    def height(cls, wn, wp):
        return max(wn, wp / 2 if wp > cls.FOLD else wp)

    def __init__(self, wn, wp, top):
        self.wn, self.wp = wn, wp
        self.cell = gdstk.Cell(f"tgate_wn{wn:g}_wp{wp:g}".replace(".", "p"))
        self.top = top                     # bottom of the vdd rail, shared by the row
        self.lanes = {}
        c = self.cell
        pmain = pcell("pmosHV", w=wp, l=self.PMOS_L, ng=2 if wp > self.FOLD else 1)
        pdummy_x = snap(5.6 + bounds(pmain, ACTIV)[2] + 0.92)
        devices = [("nmain", pcell("nmosHV", w=wn, l=self.NMOS_L, ng=1), 0.6),
                   ("ndummy", pcell("nmosHV", w=wn / 2, l=self.NMOS_L, ng=1), 2.6),
                   ("pmain", pmain, 5.6),
                   ("pdummy", pcell("pmosHV", w=wp / 2, l=self.PMOS_L, ng=1), pdummy_x)]
        self.strips, self.gates, self.fingers = {}, {}, {}
        for name, device, x in devices:
            c.add(gdstk.Reference(device, (x, 0)))
            gx0, _, gx1, _ = bounds(device, GATPOLY)
            self.fingers[name] = sorted({(x + p.bounding_box()[0][0], x + p.bounding_box()[1][0])
                                         for p in device.polygons if (p.layer, p.datatype) == GATPOLY})
            strips = sorted({round((p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2, 4)
                             for p in device.polygons if (p.layer, p.datatype) == METAL1})
            _, _, _, height = bounds(device, ACTIV)
            self.strips[name] = [(x + s, height) for s in strips]
            self.gates[name] = (x + gx0, x + gx1)

        # gate contacts
        for name, (gx0, gx1) in self.gates.items():
            gc = (gx0 + gx1) / 2
            for fx0, fx1 in self.fingers[name]:
                rect(c, GATPOLY, fx0, -0.6, fx1, 0)
            # two fingers join below the diffusion, clear of the middle contacts (Gat.d, Cnt.f)
            rect(c, GATPOLY, gx0, -0.6, gx1, -0.3)
            square(c, CONT, gc, -0.45, 0.16)
            square(c, METAL1, gc, -0.45, 0.30)
            square(c, VIA1, gc, -0.45, VIA)
            square(c, METAL2, gc, -0.45, PAD)
            square(c, VIA2, gc, -0.45, VIA)
            self.lanes[name] = gc

        # side b on Metal2
        y_b = top + 1.0
        b_points = [self.strips["nmain"][1]] + self.strips["ndummy"] + self.strips["pmain"][1::2] + self.strips["pdummy"]
        for x, height in b_points:
            via_y = self.via_y(c, x, height)
            stack(c, x, via_y, 0, 1)
            rect(c, METAL2, x - WIRE / 2, via_y, x + WIRE / 2, y_b)
        rect(c, METAL2, b_points[0][0] - WIRE / 2, y_b - WIRE / 2, b_points[-1][0] + WIRE / 2, y_b + WIRE / 2)
        self.b_x = b_points[-1][0]
        stack(c, self.b_x, y_b, 1, 4)

        # side a on Metal3
        y_a = y_b + PITCH + 0.1
        a_points = [self.strips["nmain"][0]] + self.strips["pmain"][0::2]
        for x, height in a_points:
            via_y = self.via_y(c, x, height)
            stack(c, x, via_y, 0, 2)
            rect(c, METAL3, x - WIRE / 2, via_y, x + WIRE / 2, y_a)
        rect(c, METAL3, a_points[0][0] - WIRE / 2, y_a - WIRE / 2, a_points[-1][0] + WIRE / 2, y_a + WIRE / 2)
        self.a_x = a_points[0][0]
        stack(c, self.a_x, y_a, 2, 4)
        self.riser_y = y_b

        # well, taps and oxide
        nwell_x0 = 5.6 - 0.62
        nwell_x1 = pdummy_x + 1.08 + 0.62
        # the thick-oxide well must enclose the tap's N+ by 0.62 (NW.e1)
        rect(c, NWELL, nwell_x0, -0.62, nwell_x1, top + 1.7)
        c.add(gdstk.Reference(pcell("ntap1", w=1.0, l=1.0), (snap((nwell_x0 + nwell_x1) / 2 - 0.5), top - 0.0)))
        c.add(gdstk.Reference(pcell("ptap1", w=1.0, l=1.0), (1.6, -2.2)))
        rect(c, TGO, -0.1, -2.6, self.WIDTH + 0.1, top + 2.0)

    @staticmethod
    def via_y(cell, x, height):
        """Via place on a source or drain strip; a strip under 0.5 um gets a Metal1 pad above it (M1.d, M2.b)."""
        if height >= 0.5:
            return height - 0.2
        rect(cell, METAL1, x - 0.15, 0.15, x + 0.15, 0.55)
        return 0.35

    def hookup(self, slot):
        risers = [(slot["a"], self.a_x), (slot["b"], self.b_x)]
        lanes = [(self.lanes["nmain"], slot["clk"]), (self.lanes["ndummy"], slot["clkb"]),
                 (self.lanes["pmain"], slot["clkb"]), (self.lanes["pdummy"], slot["clk"])]
        return risers, lanes


# ----------------------------------------------------------------------------
# Trim bit
# ----------------------------------------------------------------------------
class TrimBit:
    """One bit of trimcap.spice: plate switches to bot and vcm, and the code inverter.

    The three outer nets rise like a gate's sides from a Metal2 level above
    the devices. The inverter output reaches the vcm switch's gate on Metal4,
    which nothing else uses inside the row.
    """

    NMOS_L, PMOS_L = 0.45, 0.40
    WIDTH = Gate.WIDTH
    INV_N, INV_P = 0.5, 1.0

    @classmethod
    def height(cls, width):
        return max(width, cls.INV_P)

    def __init__(self, width, top):
        self.width = width
        self.cell = gdstk.Cell(f"trimbit_w{width:g}".replace(".", "p"))
        c = self.cell
        switch = pcell("nmosHV", w=width, l=self.NMOS_L, ng=1)
        devices = {"to_bot": (switch, 0.6), "to_vcm": (switch, 2.6),
                   "inv_n": (pcell("nmosHV", w=self.INV_N, l=self.NMOS_L, ng=1), 4.6),
                   "inv_p": (pcell("pmosHV", w=self.INV_P, l=self.PMOS_L, ng=1), 7.6)}
        strips, gates, heights = {}, {}, {}
        for name, (device, x) in devices.items():
            c.add(gdstk.Reference(device, (x, 0)))
            gx0, _, gx1, _ = bounds(device, GATPOLY)
            gates[name] = x + (gx0 + gx1) / 2
            strips[name] = sorted({round(x + (p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2, 4)
                                   for p in device.polygons if (p.layer, p.datatype) == METAL1})
            heights[name] = bounds(device, ACTIV)[3]
            rect(c, GATPOLY, x + gx0, -0.6, x + gx1, 0)

        # gate contacts, the vcm switch's one up to Metal4
        for name, gc in gates.items():
            square(c, CONT, gc, -0.45, 0.16)
            square(c, METAL1, gc, -0.45, 0.30)
            square(c, VIA1, gc, -0.45, VIA)
            square(c, METAL2, gc, -0.45, PAD)
            square(c, VIA2, gc, -0.45, VIA)
        square(c, METAL3, gates["to_vcm"], -0.45, PAD)
        square(c, VIA3, gates["to_vcm"], -0.45, VIA)
        self.lanes = [gates["to_bot"], gates["inv_n"], gates["inv_p"]]

        # outer nets on Metal2 up to the riser level
        y_b = top + 1.0
        bot, plate_a = strips["to_bot"]
        plate_b, vcm = strips["to_vcm"]
        for x, height in ((bot, heights["to_bot"]), (plate_a, heights["to_bot"]),
                          (plate_b, heights["to_vcm"]), (vcm, heights["to_vcm"])):
            y = Gate.via_y(c, x, height)
            stack(c, x, y, 0, 1)
            rect(c, METAL2, x - WIRE / 2, y, x + WIRE / 2, y_b)
        rect(c, METAL2, plate_a - WIRE / 2, y_b - WIRE / 2, plate_b + WIRE / 2, y_b + WIRE / 2)
        for x in (bot, plate_b, vcm):
            stack(c, x, y_b, 1, 4)
        self.x = {"bot": bot, "plate": plate_b, "vcm": vcm}
        self.riser_y = y_b

        # inverter: sources to the rails, output to the vcm switch on Metal4
        ground, out_n = strips["inv_n"]
        out_p, supply = strips["inv_p"]
        rect(c, METAL1, ground - 0.08, -1.7, ground + 0.08, heights["inv_n"])
        rect(c, METAL1, supply - 0.08, 0, supply + 0.08, top + 0.3)
        y_n, y_p = heights["inv_n"] - 0.2, heights["inv_p"] - 0.2
        stack(c, out_n, y_n, 0, 3)
        stack(c, out_p, y_p, 0, 3)
        rect(c, METAL4, out_n - PAD / 2, -0.45 - WIRE / 2, out_n + PAD / 2, y_p + WIRE / 2)
        rect(c, METAL4, out_n - PAD / 2, y_p - WIRE / 2, out_p + WIRE / 2, y_p + WIRE / 2)
        rect(c, METAL4, gates["to_vcm"] - PAD / 2, -0.45 - WIRE / 2, out_n + WIRE / 2, -0.45 + WIRE / 2)
        square(c, METAL4, gates["to_vcm"], -0.45, PAD)

        # well, taps and oxide, as in the gate
        nwell_x0, nwell_x1 = 7.6 - 0.62, 7.6 + 1.08 + 0.62
        rect(c, NWELL, nwell_x0, -0.62, nwell_x1, top + 1.7)
        c.add(gdstk.Reference(pcell("ntap1", w=1.0, l=1.0), (snap((nwell_x0 + nwell_x1) / 2 - 0.5), top)))
        c.add(gdstk.Reference(pcell("ptap1", w=1.0, l=1.0), (1.6, -2.2)))
        rect(c, TGO, -0.1, -2.6, self.WIDTH + 0.1, top + 2.0)

    def hookup(self, slot):
        risers = [(slot[name], self.x[name]) for name in ("bot", "plate", "vcm")]
        return risers, [(x, slot["code"]) for x in self.lanes]


# ----------------------------------------------------------------------------
# INT1 netlist, as parlad.netlist types it
# ----------------------------------------------------------------------------
def int1_netlist():
    d = dsg.design()
    integ, entry = d.integrators[0], d.counts[0]
    text, ports = net.integrator_text(integ, entry, d.unit, d.trim_unit, drawn=False)
    capacitors, trims, gates = [], [], []
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].startswith("X"):
            continue
        name = words[0]
        if "cap_cmim" in words:
            if name.startswith("XCF"):
                units = entry["feedback"]
            else:
                units = entry["branches"][int(re.match(r"XC(\d+)", name).group(1)) - 1]["units"]
            # first pin is the top plate (TopMetal1 side), as the kit and LVS order them
            capacitors.append({"name": name, "top": words[1], "bottom": words[2], "units": units, "family": name[-1]})
        elif "trimcap" in words:
            plates = [f"{name.lower()}_plate{k}" for k in range(dsg.TRIM_BITS)]
            parts = [(words[2], dsg.TRIM_C0)] + [(plates[k], 2 ** k) for k in reversed(range(dsg.TRIM_BITS))]
            trims.append({"name": name, "bottom": words[1], "parts": parts, "family": name[-1]})
        elif "tgate" in words:
            size = dict(word.split("=") for word in words if "=" in word)
            family = re.match(r"XS\d([PN])|XR...([PN])", name)
            gates.append({"name": name, "a": words[1], "b": words[2], "clk": words[3], "clkb": words[4],
                          "wn": float(size["wn"].rstrip("u")), "wp": float(size["wp"].rstrip("u")),
                          "family": family.group(1) or family.group(2)})
    flat = flat_devices(d, integ, entry)
    for trim in trims:
        for k in range(dsg.TRIM_BITS):
            to_bot, to_vcm = flat[f"{trim['name']}_XS{k}"], flat[f"{trim['name']}_XV{k}"]
            gates.append({"kind": "trim", "name": f"{trim['name']}_{k}", "family": trim["family"],
                          "bot": to_bot["pins"][0], "code": to_bot["pins"][1], "plate": to_bot["pins"][2],
                          "vcm": to_vcm["pins"][0], "w": snap(to_bot["w"])})
    cmfb = []
    for k in range(1, 9):
        main_n, main_p = flat[f"XCMFB_XT{k}_XMN"], flat[f"XCMFB_XT{k}_XMP"]
        gates.append({"kind": "tgate", "name": f"XCMFB_XT{k}", "family": "P" if k <= 4 else "N",
                      "a": main_n["pins"][0], "b": main_n["pins"][2], "clk": main_n["pins"][1],
                      "clkb": main_p["pins"][1], "wn": snap(main_n["w"]), "wp": snap(main_p["w"])})
    for name in ("XCSP", "XCRP", "XCSN", "XCRN"):
        device = flat[f"XCMFB_{name}"]
        cmfb.append({"name": name, "family": name[-1], "top": device["pins"][0], "bottom": device["pins"][1],
                     "side": snap(device["w"])})
    return d, ports, capacitors, trims, gates, cmfb


def flat_devices(d, integ, entry):
    """Kit devices of the drawn schematic by instance name, sizes in um."""
    text, _ = net.integrator_text(integ, entry, d.unit, d.trim_unit, drawn=True)
    devices = {}
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].startswith("X"):
            continue
        size = dict(word.split("=") for word in words if "=" in word)
        pins = [word for word in words[1:] if "=" not in word]
        devices[words[0]] = {"pins": pins[:-1], "model": pins[-1],
                             **{key: float(value.rstrip("u")) for key, value in size.items() if key in ("w", "l")}}
    return devices


# ----------------------------------------------------------------------------
# Column plans
# ----------------------------------------------------------------------------
# Every column carries one top-plate net, so the top plates join in TopMetal1
# down the column and leave at one end on TopMetal2. The P half (sumn, rdirp,
# rdelp) leaves south and the N half north, so no summing-node wire of one
# half runs beside one of the other.
MAIN_ROWS = 36


def fill(pieces, height):
    """Pieces (name, units) packed into columns of height units, in order."""
    columns, current, room = [], [], height
    for name, units in pieces:
        while units:
            take = min(units, room)
            current.append((name, take))
            units -= take
            room -= take
            if room == 0:
                columns.append(current)
                current, room = [], height
    if current:
        columns.append(current)
    return columns


def onion(column, height, exit_low):
    """Rows bottom to top: the largest capacitor split over both ends, smaller ones centred, dummies outermost."""
    order = []
    for k, (name, units) in enumerate(sorted(column, key=lambda part: (part[1], part[0]))):
        low = units // 2 if k % 2 == 0 else units - units // 2
        order = [name] * low + order + [name] * (units - low)
    spare = height - len(order)
    near = spare // 2
    far = spare - near
    below, above = (near, far) if exit_low else (far, near)
    return [None] * below + order + [None] * above


def main_columns(capacitors):
    """Columns of the 50 fF array, left to right, without the ring: P outside, N inside, a dummy column between."""
    caps = {cap["name"]: cap for cap in capacitors}
    sides = {}
    for family in "PN":
        mine = [cap for cap in capacitors if cap["family"] == family]
        tops = sorted({cap["top"] for cap in mine}, key=lambda n: not n.startswith("sum"))
        halves = ([], [])
        for top in tops:
            pieces = sorted(((cap["name"], cap["units"]) for cap in mine if cap["top"] == top), key=lambda p: -p[1])
            first, second = [], []
            for k, (name, units) in enumerate(pieces):
                more = (units + 1) // 2 if (k % 2 == 0) == (family == "P") else units // 2
                first.append((name, more))
                second.append((name, units - more))
            halves[0].append(fill(first, MAIN_ROWS))
            halves[1].append(fill(second, MAIN_ROWS))
        sides[family] = halves
    exit_low = {"P": True, "N": False}

    def block(family, half):
        columns = []
        for top_columns in sides[family][half]:
            for column in top_columns:
                cells = [None if name is None else (caps[name]["top"], caps[name]["bottom"])
                         for name in onion(column, MAIN_ROWS, exit_low[family])]
                columns.append({"cells": cells, "exit": "south" if exit_low[family] else "north", "names": column})
        return columns

    shield = {"cells": [None] * MAIN_ROWS, "exit": None, "names": []}
    outer_left = block("P", 0)
    inner_left = list(reversed(block("N", 0)))
    inner_right = block("N", 1)
    outer_right = list(reversed(block("P", 1)))
    return outer_left + [shield] + inner_left + inner_right + [shield] + outer_right


def trim_columns(trims):
    """Each trim array in two columns mirrored about the centre, P arrays outside, C0 at the exit end."""
    split = {}
    for trim in trims:
        halves = ([], [])
        for k, (plate, units) in enumerate(trim["parts"]):
            halves[0].append((plate, units - units // 2))
            halves[1].append((plate, units // 2))
        split[trim["name"]] = halves
    height = max(sum(units for _, units in half) for halves in split.values() for half in halves)

    def column(trim, half):
        south = trim["family"] == "P"
        cells = [(plate, trim["bottom"]) for plate, units in split[trim["name"]][half] for _ in range(units)]
        cells += [None] * (height - len(cells))
        return {"cells": cells if south else list(reversed(cells)), "exit": "south" if south else "north",
                "names": [(f"{trim['name']}:{plate}", units) for plate, units in split[trim["name"]][half]]}

    p_side = [t for t in trims if t["family"] == "P"]
    n_side = [t for t in trims if t["family"] == "N"]
    shield = {"cells": [None] * height, "exit": None, "names": []}
    left = [column(t, 0) for t in p_side] + [shield] + [column(t, 0) for t in n_side]
    right = [column(t, 1) for t in reversed(n_side)] + [shield] + [column(t, 1) for t in reversed(p_side)]
    return left + right


def centroid_errors(columns):
    """Distance of each capacitor's centroid from the array centre, in unit pitches (the larger of x and y)."""
    centre_x = (len(columns) - 1) / 2
    centre_y = (len(columns[0]["cells"]) - 1) / 2
    places = defaultdict(list)
    for c, column in enumerate(columns):
        for r, cell in enumerate(column["cells"]):
            if cell is not None:
                places[cell].append((c, r))
    return {f"{top}/{bottom}": max(abs(sum(p[0] for p in units) / len(units) - centre_x),
                                   abs(sum(p[1] for p in units) / len(units) - centre_y))
            for (top, bottom), units in places.items()}


# ----------------------------------------------------------------------------
# Unit array drawn column by column
# ----------------------------------------------------------------------------
class ColumnArray:
    """Unit cap_cmim in columns with a ring of dummies and a channel east of each column.

    Top plates of one net join in TopMetal1 along the column and leave at the
    exit end on TopMetal2. Bottom plates of one net join in Metal5, and each
    run drops once on a Metal4 track in the channel. A top-plate run that
    cannot reach the exit end (trim bits) drops on a track as well.
    """

    def __init__(self, side, columns, unit_cell):
        self.side = side
        self.unit = unit_cell
        self.inner = columns
        self.rows = len(columns[0]["cells"]) + 2
        self.columns = len(columns) + 2
        self.plate = bounds(unit_cell, TOPMET1)
        self.small = self.plate[2] - self.plate[0] < TOPMET_WIDE
        self.grid = {}
        for c in range(self.columns):
            for r in range(self.rows):
                inside = 0 < c < self.columns - 1 and 0 < r < self.rows - 1
                cell = columns[c - 1]["cells"][r - 1] if inside else None
                self.grid[(c, r)] = cell if cell is not None else ("vss", "vss")

        # runs of one net along each column
        self.runs = {}
        self.channel = {}
        self.driven = {}
        for c in range(1, self.columns - 1):
            exit_side = columns[c - 1]["exit"]
            runs = []
            for plate in (0, 1):
                start = None
                for r in range(1, self.rows):
                    name = self.grid[(c, r)][plate] if r < self.rows - 1 else None
                    if start is not None and name != self.grid[(c, start)][plate]:
                        if self.grid[(c, start)][plate] != "vss":
                            runs.append((plate, self.grid[(c, start)][plate], start, r - 1))
                        start = None
                    if start is None and name is not None:
                        start = r
            tracks = []
            for plate, name, low, high in runs:
                reaches = self.reaches_exit(c, low, high, exit_side)
                if (plate == 1 or not reaches) and name not in tracks:
                    tracks.append(name)
            # bottom-plate tracks first, then the drops by falling size, so the drop that sits
            # nearest the driven tracks is the one whose bit minds its coupling least
            size = defaultdict(int)
            for p, n, low, high in runs:
                size[n] += high - low + 1
            tracks.sort(key=lambda name: (0 if any(p == 1 and n == name for p, n, _, _ in runs) else 1, -size[name]))
            self.runs[c] = runs
            self.channel[c] = tracks
            self.driven[c] = sum(any(p == 1 and n == name for p, n, _, _ in runs) for name in tracks)
        lanes = max(1, max(len(t) for t in self.channel.values()))
        drops = any(not self.reaches_exit(c, low, high, self.inner[c - 1]["exit"])
                    for c, runs in self.runs.items() for plate, _, low, high in runs if plate == 0)

        s = side
        self.first = 2 * MIM_M5 + s + M5_SPACE + TOPVIA_M5 / 2
        last = self.first + (lanes - 1) * PITCH + (DROP_GAP if drops else 0.0)
        tm1_left = min(self.plate[0], s / 2 - TOPMET_WIDE / 2)
        pitch = max(last + TOPVIA_M5 / 2 + M5_SPACE + MIM_M5,
                    self.plate[2] - self.plate[0] + TOPMET_WIDE + 0.1 + self.plate[0] - tm1_left)
        if drops:
            pitch = max(pitch, last + TOPMET_WIDE / 2 + TOPMET_WIDE + 0.1 - tm1_left)
        self.column_pitch = snap(pitch)
        self.row_pitch = snap(s + 2 * MIM_M5 + 0.6)
        self.width = self.columns * self.column_pitch
        self.height = self.rows * self.row_pitch - 0.6

    def track_offset(self, c, name):
        """Channel place of a track. Top-plate drops keep DROP_GAP from the bottom-plate tracks and
        the column's own Metal5, because every fF there adds to a trim bit."""
        k = self.channel[c].index(name)
        return self.first + k * PITCH + (DROP_GAP if k >= self.driven[c] else 0.0)

    def reaches_exit(self, c, low, high, exit_side):
        if exit_side == "south":
            return all(self.grid[(c, r)] == ("vss", "vss") for r in range(1, low))
        return all(self.grid[(c, r)] == ("vss", "vss") for r in range(high + 1, self.rows - 1))

    def origin(self, x0, y0, c, r):
        return x0 + c * self.column_pitch + MIM_M5, y0 + r * self.row_pitch + MIM_M5

    def draw(self, cell, x0, y0):
        """Units, links and drops. Returns the tracks {(net, x, side): far y} and the TopMetal2 exits [(net, x, y, side)]."""
        s = self.side
        half = s / 2
        for (c, r), (top, bottom) in self.grid.items():
            ux, uy = self.origin(x0, y0, c, r)
            cell.add(gdstk.Reference(self.unit, (snap(ux), snap(uy))))
            if self.small:
                # the small unit's plate is narrower than TopMetal1 may be (TM1.a)
                square(cell, TOPMET1, ux + half, uy + half, TOPMET_WIDE)

            # links up the column
            above = self.grid.get((c, r + 1))
            if above:
                if above[0] == top:
                    rect(cell, TOPMET1, ux + half - TOPMET_WIDE / 2, uy + half, ux + half + TOPMET_WIDE / 2,
                         uy + self.row_pitch + half)
                if above[1] == bottom:
                    rect(cell, METAL5, ux - MIM_M5, uy + half, ux + s + MIM_M5, uy + self.row_pitch + half)

            # ring rows also join across the channels
            right = self.grid.get((c + 1, r))
            if right and (r == 0 or r == self.rows - 1):
                rect(cell, TOPMET1, ux + half, uy + half - TOPMET_WIDE / 2, ux + self.column_pitch + half,
                     uy + half + TOPMET_WIDE / 2)
                rect(cell, METAL5, ux + half, uy - MIM_M5, ux + self.column_pitch + half, uy + s + MIM_M5)

        tracks, exits = {}, []
        for c, runs in self.runs.items():
            exit_side = self.inner[c - 1]["exit"]
            for plate, name, low, high in runs:
                r = low if exit_side == "south" else high
                ux, uy = self.origin(x0, y0, c, r)
                y = uy + half
                if plate == 0 and self.reaches_exit(c, low, high, exit_side):
                    if self.small:
                        square(cell, TOPMET1, ux + half, y, TV2_TM1)
                    square(cell, TOPVIA2, ux + half, y, TV2)
                    exits.append((name, ux + half, y, exit_side))
                    continue
                x = x0 + c * self.column_pitch + self.track_offset(c, name)
                if plate == 1:
                    rect(cell, METAL5, ux + s, y - TOPVIA_M5 / 2, x + PAD / 2, y + TOPVIA_M5 / 2)
                    square(cell, VIA4, x, y, VIA)
                    square(cell, METAL4, x, y, PAD)
                else:
                    rect(cell, TOPMET1, ux + half, y - TOPMET_WIDE / 2, x + TOPMET_WIDE / 2, y + TOPMET_WIDE / 2)
                    stack(cell, x, y, 3, 5)
                key = (name, x, exit_side)
                far = tracks.get(key, y)
                tracks[key] = max(far, y) if exit_side == "south" else min(far, y)

            # vss screens on both sides of the drops, tied to the ring at both ends
            if len(self.channel[c]) > self.driven[c]:
                for offset in self.screens(c):
                    x = x0 + c * self.column_pitch + offset
                    ends = [self.origin(x0, y0, c, r)[1] + half for r in (0, self.rows - 1)]
                    for y in ends:
                        square(cell, VIA4, x, y, VIA)
                        square(cell, METAL4, x, y, PAD)
                    far = ends[1] if exit_side == "south" else ends[0]
                    tracks[("vss", x, exit_side)] = far
        return tracks, exits

    def screens(self, c):
        """Channel places of the vss screens beside a column's drops."""
        last_driven = self.first + (self.driven[c] - 1) * PITCH
        last_drop = self.track_offset(c, self.channel[c][-1])
        return [last_driven + (PITCH + DROP_GAP) / 2, last_drop + SCREEN_GAP]

    def tie(self, cell, x0, y0):
        """Join the ring's TopMetal1 to its Metal5 at the south-west unit; returns the point for the vss strap."""
        ux, uy = self.origin(x0, y0, 0, 0)
        x = ux - MIM_M5 - TOPVIA_M5 / 2
        y = uy + self.side / 2
        rect(cell, TOPMET1, x - TOPMET_WIDE / 2, y - TOPMET_WIDE / 2, ux + self.side / 2, y + TOPMET_WIDE / 2)
        square(cell, METAL5, x, y, TOPVIA_M5)
        square(cell, TOPVIA1, x, y, TOPVIA)
        return x, y


# ----------------------------------------------------------------------------
# Switch rows
# ----------------------------------------------------------------------------
_gates = {}


def slot_height(slot):
    if slot.get("kind") == "trim":
        return TrimBit.height(slot["w"])
    return Gate.height(slot["wn"], slot["wp"])


def slot_cell(slot, top):
    key = (slot.get("kind", "tgate"), slot.get("w"), slot.get("wn"), slot.get("wp"), top)
    if key not in _gates:
        _gates[key] = TrimBit(slot["w"], top) if key[0] == "trim" else Gate(slot["wn"], slot["wp"], top)
    return _gates[key]


def line_places(names, start, sign):
    """Places of the clock and code lines, the clocks spaced wide and the static code lines after a gap."""
    places, at = [], start
    for k, name in enumerate(names):
        if k and name.startswith("code") and not names[k - 1].startswith("code"):
            at += sign * (CODE_GAP - CLOCK_PITCH)
        places.append(snap(at))
        at += sign * (PITCH if name.startswith("code") else CLOCK_PITCH)
    return places


def gate_row(cell, gates, x0, y0, clocks, labels=True, forbidden=()):
    """Transmission gates and trim bits side by side on shared rails, clock and code lines below.

    Each slot moves east until its risers keep clear of the forbidden places.
    Returns the risers {net: [x]}, the foot of the risers, the east end of the
    row, the rails' centre lines and the clock lines {name: y}, all relative to cell.
    """
    top = max(slot_height(g) for g in gates) + 0.8
    built = {}
    risers = defaultdict(list)
    clock_y = dict(zip(clocks, line_places(clocks, y0 - 3.0, -1)))
    x = x0
    for g in gates:
        gate = slot_cell(g, top)
        built[id(gate)] = gate
        nets, lanes = gate.hookup(g)
        while any(abs(x + offset - f) < PITCH + 0.1 for _, offset in nets for f in forbidden):
            x = snap(x + 0.2)
        cell.add(gdstk.Reference(gate.cell, (x, y0)))
        for name, offset in nets:
            risers[name].append(x + offset)
        for offset, clock in lanes:
            lane = x + offset
            y = clock_y[clock]
            rect(cell, METAL3, lane - WIRE / 2, y - 0.145, lane + WIRE / 2, y0 - 0.45 + 0.145)
            square(cell, VIA2, lane, y, VIA)
        x = snap(x + Gate.WIDTH)
    x1 = x
    # one oxide area over the row, since a slot moved off the pitch leaves a gap below TGO.e
    rect(cell, TGO, x0 - 0.1, y0 - 2.6, x1 + 0.1, y0 + top + 2.0)

    # rails and clock lines
    rect(cell, METAL1, x0, y0 - 2.0, x1, y0 - 1.4)
    rect(cell, METAL1, x0, y0 + top, x1, y0 + top + 0.6)
    for name, y in clock_y.items():
        rect(cell, METAL2, x0 - 2.0, y - WIRE / 2, x1, y + WIRE / 2)
        if labels:
            pin(cell, METAL2, x0 - 2.0, y - WIRE / 2, x0 - 1.0, y + WIRE / 2, name)
    if labels:
        pin(cell, METAL1, x0, y0 - 2.0, x0 + 1.0, y0 - 1.4, "vss")
        pin(cell, METAL1, x0, y0 + top, x0 + 1.0, y0 + top + 0.6, "vdd")
    riser_y = y0 + max(g.riser_y for g in built.values())
    rails = {"vss": y0 - 1.7, "vdd": y0 + top + 0.3}
    return risers, riser_y, x1, rails, clock_y


# ----------------------------------------------------------------------------
# OTA
# ----------------------------------------------------------------------------
def ota_devices(text, prefix="XOTA_"):
    """Kit devices of the OTA in the flat schematic, sizes in um."""
    devices = {}
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].startswith(prefix):
            continue
        size = dict(word.split("=") for word in words if "=" in word)
        pins = [word for word in words[1:] if "=" not in word]
        devices[words[0]] = {"pins": pins[:-1], "model": pins[-1], "ng": int(size.get("ng", "1")),
                             **{key: float(size[key].rstrip("u")) for key in ("w", "l")}}
    return devices


class Ota:
    """ota_core in rows of single-finger devices, each row between two fields of Metal3 tracks.

    Sources, drains and taps rise on Metal2 to the field above their row and
    gates fall on Metal2 to the field below, so a field holds the lower row's
    diffusion tracks under the upper row's gate tracks. Every net leaves its
    tracks on one Metal4 spine east of the rows.
    """

    FINGER_GAP = 0.9
    TAP_EVERY  = 8
    WELL_GAP   = 3.0
    FIELD_GAP  = 1.0
    FIRST      = ("outn", "vdd", "outp")
    LAST       = ("sumn", "vss", "sump")

    def __init__(self, devices, prefix):
        self.devices = devices
        self.prefix = prefix

    def net(self, name):
        return name[len(self.prefix):] if name.startswith(self.prefix) else name

    def fingers(self, name):
        device = self.devices[name]
        return [(name, device)] * device["ng"]

    def dummy(self, name):
        """One finger of the device's size with every pin on vss, so the row's end fingers see a neighbour."""
        device = self.devices[self.key(name)]
        return [(None, {"pins": ["vss"] * 4, "ng": 1, "w": device["w"] / device["ng"], "l": device["l"]})]

    @staticmethod
    def common_centroid(a, b):
        """ABBA order of two equal finger lists; with an odd count the centroids differ by one finger in 2n."""
        order = []
        for k in range(len(a) + len(b)):
            order.append(a if k % 4 in (0, 3) else b)
        picks = {id(a): iter(a), id(b): iter(b)}
        return [next(picks[id(side)]) for side in order]

    @staticmethod
    def interleave(a, b):
        return [finger for pair in zip(a, b) for finger in pair]

    def rows(self):
        def f(name):
            return self.fingers(self.key(name))

        return [
            ("nmos", [("vss", f("XM0"))]),
            ("nmos", [("vss", self.dummy("XM1") + self.common_centroid(f("XM1"), f("XM2")) + self.dummy("XM2"))]),
            ("nmos", [("vss", self.interleave(f("XM3"), f("XM4")))]),
            ("nmos", [("vss", f("XR0") + self.interleave(f("XB5"), f("XB10")) + self.interleave(f("XB1"), f("XB2"))
                       + self.interleave(f("XB6"), f("XB7")) + self.interleave(f("XB13"), f("XB14"))
                       + self.interleave(f("XB18"), f("XB19")))]),
            ("pmos", [(self.devices[self.key("XM5")]["pins"][3], f("XM5")),
                      (self.devices[self.key("XM6")]["pins"][3], f("XM6"))]),
            ("pmos", [("vdd", self.interleave(f("XM7"), f("XM8")))]),
            ("pmos", [("vdd", self.interleave(f("XB3"), f("XB4")) + self.interleave(f("XB8"), f("XB9"))
                       + self.interleave(f("XB11"), f("XB12")) + self.interleave(f("XB16"), f("XB17"))
                       + self.interleave(f("XB15"), f("XB20")))]),
        ]

    def key(self, name):
        return next(k for k in self.devices if k.upper().endswith("_" + name))

    def slots(self, kind, groups):
        """Fingers and taps of one row with x offsets; a tap leads every TAP_EVERY fingers of a well group."""
        placed, x, wells = [], 0.0, []
        tap = "ptap1" if kind == "nmos" else "ntap1"
        for g, (bulk, fingers) in enumerate(groups):
            if g:
                x = snap(x + self.WELL_GAP)
            start = x
            for k, (name, device) in enumerate(fingers):
                if k % self.TAP_EVERY == 0:
                    placed.append({"tap": tap, "net": bulk, "x": x})
                    x = snap(x + 1.0 + self.FINGER_GAP)
                width = device["w"] / device["ng"]
                cell = pcell("nmosHV" if kind == "nmos" else "pmosHV", w=snap(width), l=device["l"], ng=1)
                active = bounds(cell, ACTIV)
                placed.append({"cell": cell, "name": name, "x": x, "active": active, "l": device["l"],
                               "d": device["pins"][0], "g": device["pins"][1], "s": device["pins"][2]})
                x = snap(x + active[2] + self.FINGER_GAP)
            placed.append({"tap": tap, "net": bulk, "x": x})
            x = snap(x + 1.0)
            wells.append((start, x, bulk))
            x = snap(x + self.FINGER_GAP)
        return placed, wells, x

    def draw(self, cell, x0, y0, caps, forbidden=()):
        rows = [(kind, *self.slots(kind, groups)) for kind, groups in self.rows()]
        heights = [max(s["active"][3] for s in placed if "cell" in s) for _, placed, _, _ in rows]
        width = max(end for _, _, _, end in rows)

        # nets of each row, gates below and diffusion above
        plan = []
        for r, (kind, placed, wells, end) in enumerate(rows):
            below = sorted({s["g"] for s in placed if "cell" in s}, key=self.net)
            above = sorted({s[k] for s in placed if "cell" in s for k in ("d", "s")} |
                           {s["net"] for s in placed if "tap" in s}, key=self.net)
            if {"sump", "sumn"} <= set(below):
                # a vss track between the summing nodes keeps their coupling off the pair's input
                below = ["sumn", "vss", "sump"] + [n for n in below if n not in ("sump", "sumn", "vss")]
            plan.append((below, above))

        # fields: 0 below row 0, r between row r-1 and row r, last above the top row with the capacitor nets
        cap_nets = sorted({c[k] for c in caps for k in ("top", "bottom")}, key=self.net)
        field_nets = []
        for r in range(len(rows) + 1):
            lower = plan[r - 1][1] if r > 0 else []
            upper = plan[r][0] if r < len(rows) else cap_nets
            field_nets.append((lower, upper))

        tracks = {}                          # (field, part, net) -> y
        y = y0
        row_y = []
        for r in range(len(rows) + 1):
            lower, upper = field_nets[r]
            y += self.FIELD_GAP if r else 0.0
            for net_name in lower:
                tracks[(r, 0, net_name)] = snap(y)
                y += PITCH
            y += PITCH
            for net_name in upper:
                tracks[(r, 1, net_name)] = snap(y)
                y += PITCH
            if r < len(rows):
                y = snap(y + 0.6 + 0.6)
                row_y.append(y)
                y += heights[r] + 0.6

        ends = defaultdict(lambda: [math.inf, -math.inf])
        for (field, part, name), y in tracks.items():
            if name == "vss" and part == 1 and field < len(rows) and "sump" in plan[field][0]:
                ends[(field, part, name)] = [x0, x0]

        def to_track(key, x, y_from):
            yt = tracks[key]
            rect(cell, METAL2, x - WIRE / 2, min(y_from, yt), x + WIRE / 2, max(y_from, yt))
            square(cell, METAL2, x, yt, PAD)
            square(cell, VIA2, x, yt, VIA)
            square(cell, METAL3, x, yt, PAD)
            ends[key][0] = min(ends[key][0], x)
            ends[key][1] = max(ends[key][1], x)

        for r, (kind, placed, wells, end) in enumerate(rows):
            yr = row_y[r]
            for slot in placed:
                x = x0 + slot["x"]
                if "tap" in slot:
                    cell.add(gdstk.Reference(pcell(slot["tap"], w=1.0, l=heights[r]), (x, yr)))
                    ty = yr + heights[r] - 0.4
                    stack(cell, x + 0.5, ty, 0, 1)
                    to_track((r + 1, 0, slot["net"]), x + 0.5, ty)
                    continue
                cell.add(gdstk.Reference(slot["cell"], (x, yr)))
                ax1, ay1 = slot["active"][2], slot["active"][3]
                gx0, _, gx1, _ = bounds(slot["cell"], GATPOLY)
                gc = x + (gx0 + gx1) / 2
                rect(cell, GATPOLY, x + gx0, yr - 0.6, x + gx1, yr)
                square(cell, CONT, gc, yr - 0.45, 0.16)
                square(cell, METAL1, gc, yr - 0.45, 0.30)
                square(cell, VIA1, gc, yr - 0.45, VIA)
                square(cell, METAL2, gc, yr - 0.45, PAD)
                to_track((r, 1, slot["g"]), gc, yr - 0.45)
                for net_name, sx in ((slot["s"], x + 0.15), (slot["d"], x + ax1 - 0.15)):
                    vy = yr + ay1 - 0.2
                    stack(cell, sx, vy, 0, 1)
                    to_track((r + 1, 0, net_name), sx, vy)

            # wells and oxide
            top_y = yr + heights[r]
            rect(cell, TGO, x0 - 0.6, yr - 0.9, x0 + end + 0.6, top_y + 0.6)
            if kind == "pmos":
                for start, stop, _ in wells:
                    rect(cell, NWELL, x0 + start - 0.62, yr - 0.75, x0 + stop + 0.62, top_y + 0.62)

        # capacitors above the top field, plates dropped on Metal5 to their tracks
        r_cap = len(rows)
        foot = max(tracks.values()) + 1.5
        buses = {c: tracks[(r_cap, 1, c)] for c in cap_nets}
        x_cap = x0
        for part in caps:
            for net_name, x in cmfb_cap(cell, part, x_cap, foot, -1, buses):
                key = (r_cap, 1, net_name)
                ends[key][0] = min(ends[key][0], x)
                ends[key][1] = max(ends[key][1], x)
            x_cap += part["side"] + 2 * MIM_M5 + 3.0
        cap_top = foot + TOPVIA_M5 / 2 + M5_SPACE + 0.1 + MIM_M5 + max(c["side"] for c in caps) + MIM_M5

        # spines east of the rows, outputs and summing nodes at opposite ends of the group
        present = {key[2] for key in tracks}
        nets = sorted(present - set(self.FIRST + self.LAST), key=self.net)
        nets = [n for n in self.FIRST if n in present] + nets + [n for n in self.LAST if n in present]
        x_spine, x = {}, snap(x0 + max(width, x_cap - x0) + 2.0)
        for name in nets:
            # a spine that leaves the OTA must miss the risers and stacks of the switch rows
            while any(abs(x - f) < PITCH + 0.1 for f in forbidden):
                x = snap(x + 0.2)
            x_spine[name] = x
            x = snap(x + PITCH)
        spans = {}
        for (field, part, name), y in tracks.items():
            if (field, part, name) not in ends:
                continue
            x = x_spine[name]
            x_left = ends[(field, part, name)][0]
            rect(cell, METAL3, x_left - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2)
            square(cell, METAL3, x, y, PAD)
            square(cell, VIA3, x, y, VIA)
            square(cell, METAL4, x, y, PAD)
            low, high = spans.get(name, (y, y))
            spans[name] = (min(low, y), max(high, y))
        for name, (low, high) in spans.items():
            x = x_spine[name]
            rect(cell, METAL4, x - WIRE / 2, low - WIRE / 2, x + WIRE / 2, high + WIRE / 2)
        return {name: (x_spine[name], *spans[name]) for name in spans}, (x0, y0, max(x_spine.values()) + 1.0, cap_top)


# ----------------------------------------------------------------------------
# INT1
# ----------------------------------------------------------------------------
EAST_JOIN   = ("cmfb", "vbias")
BUNDLE_PITCH = 2.0
BUS_GAP     = 3.0      # array edge to the TopMetal1 bus
TM1_BUS     = 2.0
TM2_BUS     = 3.0
TM2_STRIP   = 2.0
TV2         = 0.9
TV2_TM1     = 1.9
OTA_CLEAR   = 5.0      # OTA to the north and south edges of the arrays


def cmfb_cap(cell, part, x, foot, toward, buses):
    """One capacitor of the common-mode loop with its plates strapped on Metal5 to their buses.

    The capacitor's near edge stays behind the foot of the risers, and the
    top plate leaves on TopMetal1 over the edge of the bottom plate.
    """
    s = part["side"]
    unit = pcell("cmim", w=s, l=s)
    gap = TOPVIA_M5 / 2 + M5_SPACE + 0.1 + MIM_M5
    y0 = foot - gap - s if toward > 0 else foot + gap
    cell.add(gdstk.Reference(unit, (snap(x + MIM_M5), snap(y0))))

    # top plate
    xc = snap(x + MIM_M5 + s / 2)
    rect(cell, TOPMET1, xc - TOPMET_WIDE / 2, y0 + s / 2, xc + TOPMET_WIDE / 2, foot + toward * TOPMET_WIDE / 2)
    square(cell, TOPVIA1, xc, foot, TOPVIA)
    square(cell, METAL5, xc, foot, TOPVIA_M5)
    yb = buses[part["top"]]
    rect(cell, METAL5, xc - WIRE / 2, min(foot, yb), xc + WIRE / 2, max(foot, yb))
    stack(cell, xc, yb, 2, 4)

    # bottom plate
    xb = snap(x + 0.5)
    edge = y0 + s + MIM_M5 if toward > 0 else y0 - MIM_M5
    yb = buses[part["bottom"]]
    rect(cell, METAL5, xb - WIRE / 2, min(edge - toward * 0.5, yb), xb + WIRE / 2, max(edge - toward * 0.5, yb))
    stack(cell, xb, yb, 2, 4)
    return [(part["top"], xc), (part["bottom"], xb)]


def build(out):
    d, ports, capacitors, trims, gates, cmfb = int1_netlist()
    library = gdstk.Library("parlad", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("int1")

    # unit sides as the schematic writes them, so LVS compares like with like
    main_side = float(net.fmt_um(net.side_um(d.unit)).rstrip("u"))
    trim_side = float(net.fmt_um(net.side_um(d.trim_unit)).rstrip("u"))
    columns_main = main_columns(capacitors)
    columns_trim = trim_columns(trims)
    array_main = ColumnArray(main_side, columns_main, pcell("cmim", w=main_side, l=main_side))
    array_trim = ColumnArray(trim_side, columns_trim, pcell("cmim", w=trim_side, l=trim_side))

    # arrays side by side, south edges level
    x_trim = 0.0
    x_main = snap(array_trim.width + 20.0)
    tracks, exits, ties = {}, [], []
    for array, x in ((array_trim, x_trim), (array_main, x_main)):
        found, leaving = array.draw(top, x, 0.0)
        tracks.update(found)
        exits += leaving
        ties.append(array.tie(top, x, 0.0))
    south_edge = -0.6
    north_edge = max(array_main.height, array_trim.height) + 0.6
    x_east = x_main + array_main.width

    # bus fields: TopMetal1, then TopMetal2, then Metal3, outward from the arrays
    def side_nets(side):
        family = "P" if side == "south" else "N"
        mine = [g for g in gates if g["family"] == family]
        return sorted(mine, key=lambda g: g.get("kind") != "trim")

    layout_nets = {}
    for side in ("south", "north"):
        sign = -1 if side == "south" else 1
        edge = south_edge if side == "south" else north_edge
        exit_nets = sorted({name for name, _, _, s in exits if s == side})
        # the summing node and the delayed right plate take TopMetal1, the direct right plate TopMetal2
        tm1_nets = [n for n in exit_nets if n.startswith("sum") or n.startswith("rdel")]
        tm2_nets = [n for n in exit_nets if n not in tm1_nets]
        row = side_nets(side)
        track_nets = {name for (name, _, s) in tracks if s == side}
        riser_nets = {g[k] for g in row for k in ("a", "b", "bot", "plate", "vcm") if k in g}
        m3_nets = sorted((track_nets | riser_nets | {"vss"}) - set(exit_nets))
        y_tm1 = {name: edge + sign * (BUS_GAP + TM1_BUS / 2 + k * (TM1_BUS + 3.0)) for k, name in enumerate(tm1_nets)}
        y_tm2 = edge + sign * (BUS_GAP + len(tm1_nets) * (TM1_BUS + 3.0) + TM2_BUS / 2)
        y_m3 = {name: y_tm2 + sign * (TM2_BUS / 2 + 3.0 + PITCH * k) for k, name in enumerate(m3_nets)}
        layout_nets[side] = {"tm1": y_tm1, "tm2": {n: y_tm2 for n in tm2_nets},
                             "m3": y_m3, "gates": row}

    reach = defaultdict(lambda: [math.inf, -math.inf])

    def extend(key, x):
        reach[key][0] = min(reach[key][0], x)
        reach[key][1] = max(reach[key][1], x)

    # TopMetal2 exits to their bus
    for name, x, y, side in exits:
        sign = -1 if side == "south" else 1
        field = layout_nets[side]
        if name in field["tm1"]:
            yb = field["tm1"][name]
            square(top, TOPVIA2, x, yb, TV2)
        else:
            yb = field["tm2"][name]
        rect(top, TOPMET2, x - TM2_STRIP / 2, y - sign * TV2_TM1 / 2, x + TM2_STRIP / 2, yb + sign * TV2_TM1 / 2)
        extend((side, name), x)

    # channel tracks to their Metal3 bus
    for (name, x, side), far in tracks.items():
        sign = -1 if side == "south" else 1
        yb = layout_nets[side]["m3"][name]
        rect(top, METAL4, x - WIRE / 2, min(far, yb), x + WIRE / 2, max(far, yb))
        stack(top, x, yb, 2, 3)
        extend((side, name), x)

    # ring ties on vss
    for x, y in ties:
        yb = layout_nets["south"]["m3"]["vss"]
        # as wide as the landing, so the strap merges with the ring's Metal5 and leaves no notch
        rect(top, METAL5, x - TOPVIA_M5 / 2, yb, x + TOPVIA_M5 / 2, y)
        stack(top, x, yb, 2, 4)
        extend(("south", "vss"), x)

    # switch rows, south drawn in place and north as a mirror image
    clocks = net.CLOCKS.split() + [f"code{k}" for k in range(dsg.TRIM_BITS)]
    rows = {}
    taken = []
    for side in ("south", "north"):
        sign = -1 if side == "south" else 1
        field = layout_nets[side]
        row = field["gates"]
        last_bus = max(abs(y) for y in field["m3"].values()) * sign
        foot = last_bus + sign * 3.0
        forbidden = [x for (_, x, s) in tracks if s == side] + [x for x, _ in ties]
        # trim bits lead the row and sit under the trim array
        x_row = x_main - sum(g.get("kind") == "trim" for g in row) * Gate.WIDTH
        _, riser_y, _, _, _ = gate_row(gdstk.Cell("probe"), row, x_row, 0.0, clocks, False, forbidden)
        if side == "south":
            y_row = foot - riser_y - 1.0
            risers, riser_y, x_end, rails, clock_y = gate_row(top, row, x_row, y_row, clocks, True, forbidden)
            foot_y = riser_y
        else:
            holder = gdstk.Cell("switches_north")
            risers, riser_rel, x_end, rails_rel, clock_rel = gate_row(holder, row, x_row, 0.0, clocks, False,
                                                                      forbidden)
            mirror = foot + riser_rel + 1.0
            top.add(gdstk.Reference(holder, (0, mirror), x_reflection=True))
            foot_y = mirror - riser_rel
            rails = {k: mirror - v for k, v in rails_rel.items()}
            clock_y = {k: mirror - v for k, v in clock_rel.items()}
        rows[side] = {"rails": rails, "clocks": clock_y, "x": x_row, "end": x_end}

        # risers to their buses
        for name, xs in risers.items():
            for x in xs:
                if name in field["m3"]:
                    yb = field["m3"][name]
                    rect(top, METAL5, x - WIRE / 2, min(foot_y, yb), x + WIRE / 2, max(foot_y, yb))
                    stack(top, x, yb, 2, 4)
                else:
                    yb = field["tm1"].get(name, field["tm2"].get(name))
                    rect(top, METAL5, x - WIRE / 2, min(foot_y, yb), x + WIRE / 2, max(foot_y, yb))
                    square(top, METAL5, x, yb, TOPVIA_M5)
                    square(top, TOPVIA1, x, yb, TOPVIA)
                    if name in field["tm2"]:
                        square(top, TOPMET1, x, yb, TV2_TM1)
                        square(top, TOPVIA2, x, yb, TV2)
                extend((side, name), x)
                taken.append(x)

        # common-mode capacitors east of the row, clear of its clock lines
        x_cap = x_end + 3.0
        for part in (part for part in cmfb if part["family"] == ("P" if side == "south" else "N")):
            for name, x in cmfb_cap(top, part, x_cap, foot_y, -sign, field["m3"]):
                extend((side, name), x)
                taken.append(x)
            x_cap += part["side"] + 2 * MIM_M5 + 3.0

    # nets that both rows need run up a bundle west of the arrays
    shared = set(layout_nets["south"]["m3"]) & set(layout_nets["north"]["m3"])
    both = sorted(shared - {"vss"} - set(EAST_JOIN))
    bundle = both + ["vss", "vdd"] + clocks
    # signal lines of the bundle sit wide apart, and vdd screens them from the clock lines
    x_bundle = {name: x for name, x in zip(both + ["vss"], [x_trim - 6.0 - BUNDLE_PITCH * k for k in range(len(both) + 1)])}
    # the code lines sit between vss and vdd, so vdd screens them from the clock lines
    codes = [name for name in clocks if name.startswith("code")]
    lines = codes + ["vdd"] + [name for name in clocks if name not in codes]
    x_bundle.update(zip(lines, line_places(lines, x_trim - 6.0 - BUNDLE_PITCH * (len(both) + 1), -1)))
    for side in ("south", "north"):
        for name in both + ["vss"]:
            extend((side, name), x_bundle[name])
    ends = defaultdict(list)
    for side in ("south", "north"):
        field = layout_nets[side]
        for name in both + ["vss"]:
            ends[name].append(field["m3"][name])
            stack(top, x_bundle[name], field["m3"][name], 2, 3)
        for name, y in rows[side]["rails"].items():
            rect(top, METAL1, x_bundle[name] - 0.3, y - 0.3, rows[side]["x"], y + 0.3)
            stack(top, x_bundle[name], y, 0, 3)
            ends[name].append(y)
        for name, y in rows[side]["clocks"].items():
            rect(top, METAL2, x_bundle[name] - PAD / 2, y - WIRE / 2, rows[side]["x"] - 2.0, y + WIRE / 2)
            stack(top, x_bundle[name], y, 1, 3)
            ends[name].append(y)
    for name, ys in ends.items():
        x = x_bundle[name]
        rect(top, METAL4, x - WIRE / 2, min(ys), x + WIRE / 2, max(ys))
        pin(top, METAL4, x - WIRE / 2, min(ys), x + WIRE / 2, min(ys) + 1.0, name)

    # OTA east of the main array, its spines carried to the buses of both fields
    x_ota = x_east + 10.0
    flat_text, _ = net.integrator_text(d.integrators[0], d.counts[0], d.unit, d.trim_unit, drawn=True)
    devices = ota_devices(flat_text)
    caps = [{"top": device["pins"][0], "bottom": device["pins"][1], "side": snap(device["w"])}
            for device in devices.values() if device["model"] == "cap_cmim"]
    ota = Ota(devices, "xota_")
    # the pair's gate field sits midway between the summing-node buses, so sump and sumn run alike
    probe, probe_box = ota.draw(gdstk.Cell("ota_probe"), x_ota, 0.0, caps, taken)
    middle = (layout_nets["south"]["tm1"]["sumn"] + layout_nets["north"]["tm1"]["sump"]) / 2
    base = snap(min(middle - probe["sump"][1], north_edge - OTA_CLEAR - probe_box[3]))
    spines, ota_box = ota.draw(top, x_ota, max(base, OTA_CLEAR), caps, taken)
    for name in ("sump", "sumn", "outp", "outn", "vss"):
        x, low, high = spines[name]
        for side in ("south", "north"):
            field = layout_nets[side]
            if name in field["tm1"]:
                y, level = field["tm1"][name], 5
            elif name in field["tm2"]:
                y, level = field["tm2"][name], 6
            elif name in field["m3"] and (name != "vss" or side == "south"):
                y, level = field["m3"][name], 3
            else:
                continue
            rect(top, METAL4, x - WIRE / 2, min(y, low), x + WIRE / 2, max(y, high))
            stack(top, x, y, 2 if level == 3 else 3, min(level, 5))
            if level == 6:
                square(top, TOPMET1, x, y, TV2_TM1)
                square(top, TOPVIA2, x, y, TV2)
            extend((side, name), x)
    for name in ("vrn", "vrp", "vbp", "ibias"):
        x, low, high = spines[name]
        pin(top, METAL4, x - WIRE / 2, high - WIRE / 2, x + WIRE / 2, high + WIRE / 2, name)

    # the common-mode nets of the two halves join east of everything, away from the inputs
    x_join = max(max(x1 for _, x1 in reach.values()), ota_box[2]) + 5.0

    # cmfb and vdd leave the OTA on Metal3 jogs at the foot of their spines
    x, low, _ = spines["cmfb"]
    rect(top, METAL3, x, low - WIRE / 2, x_join, low + WIRE / 2)
    stack(top, x_join, low, 2, 3)
    # vdd drops in the gap between the main array and the OTA, onto the south rail drawn out to it
    x, low, _ = spines["vdd"]
    x_vdd = snap(x_east + 5.0)
    while any(abs(x_vdd - f) < PITCH + 0.1 for f in taken):
        x_vdd = snap(x_vdd + 0.2)
    rail = rows["south"]["rails"]["vdd"]
    rect(top, METAL1, rows["south"]["end"] - 0.3, rail - 0.3, x_vdd + 0.3, rail + 0.3)
    rect(top, METAL3, x, low - WIRE / 2, x_vdd, low + WIRE / 2)
    stack(top, x_vdd, low, 2, 3)
    rect(top, METAL4, x_vdd - WIRE / 2, rail, x_vdd + WIRE / 2, low)
    stack(top, x_vdd, rail, 0, 3)
    for k, name in enumerate(n for n in EAST_JOIN if n in shared):
        x = x_join + BUNDLE_PITCH * k
        ys = [layout_nets[side]["m3"][name] for side in ("south", "north")]
        for side, y in zip(("south", "north"), ys):
            extend((side, name), x)
            stack(top, x, y, 2, 3)
        rect(top, METAL4, x - WIRE / 2, min(ys), x + WIRE / 2, max(ys))
        if name in ports:
            pin(top, METAL4, x - WIRE / 2, min(ys), x + WIRE / 2, min(ys) + 1.0, name)

    # buses, out to the OTA spines where they meet
    for (side, name), (x0, x1) in reach.items():
        field = layout_nets[side]
        if name in field["tm1"]:
            y, layer, width = field["tm1"][name], TOPMET1, TM1_BUS
        elif name in field["tm2"]:
            y, layer, width = field["tm2"][name], TOPMET2, TM2_BUS
        else:
            y, layer, width = field["m3"][name], METAL3, WIRE
        left, right = x0 - max(width, PAD) / 2, max(x1 + max(width, PAD) / 2, x0 + 1.0)
        rect(top, layer, left, y - width / 2, right, y + width / 2)
        if name in ports:
            if name not in bundle:
                pin(top, layer, right - 1.0, y - width / 2, right, y + width / 2, name)

    library.add(top, *top.dependencies(True))
    out.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out / "int1.gds"))
    pins = sorted({label.text for label in top.labels if label.layer != TEXT[0]})
    (out / "int1_drawn.spice").write_text(drawn_netlist(pins, flat_text))
    return {"main": (array_main, centroid_errors(columns_main)), "trim": (array_trim, centroid_errors(columns_trim)),
            "ota": ota_box, "gates": sum(g.get("kind") != "trim" for g in gates),
            "bits": sum(g.get("kind") == "trim" for g in gates), "cmfb": len(cmfb)}


def drawn_netlist(pins, text, undrawn=()):
    """The schematic narrowed to what is drawn: blocks not yet drawn are left out and the ports are the labels."""
    lines = []
    for line in text.splitlines():
        if line.lower().startswith(".subckt"):
            line = f".subckt int1 {' '.join(pins)}"
        elif any(line.startswith(prefix) for prefix in undrawn):
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def build_tgate(out):
    """One gate alone at the sizes that circuits/tgate.spice defaults to, so LVS can match the leaf cell."""
    header = next(line for line in (ROOT / "circuits" / "tgate.spice").read_text().splitlines()
                  if line.lower().startswith(".subckt"))
    defaults = dict(re.findall(r"(\w+)=([0-9.]+)u", header))
    wn, wp = float(defaults["wn"]), float(defaults["wp"])
    library = gdstk.Library("parlad", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("tgate")
    gates = [{"a": "a", "b": "b", "clk": "clk", "clkb": "clkb", "wn": wn, "wp": wp}]
    risers, riser_y, _, _, _ = gate_row(top, gates, 0.0, 0.0, ["clk", "clkb"])
    for name, xs in risers.items():
        for x in xs:
            rect(top, METAL5, x - WIRE / 2, riser_y, x + WIRE / 2, riser_y + 3.0)
            pin(top, METAL5, x - WIRE / 2, riser_y + 2.0, x + WIRE / 2, riser_y + 3.0, name)
    library.add(top, *top.dependencies(True))
    out.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out / "tgate.gds"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "layout")
    args = parser.parse_args(argv)
    summary = build(args.out)
    build_tgate(args.out)
    for name in ("main", "trim"):
        array, errors = summary[name]
        print(f"{name:5s} array  {array.columns} x {array.rows} units with ring, "
              f"{array.width:.1f} x {array.height:.1f} um, worst centroid offset {max(errors.values()):.3f} unit pitches")
    print(f"gates        {summary['gates']} transmission gates, {summary['bits']} trim bits, "
          f"{summary['cmfb']} CMFB capacitors")
    x0, y0, x1, y1 = summary["ota"]
    print(f"ota          {x1 - x0:.1f} x {y1 - y0:.1f} um at ({x0:.1f}, {y0:.1f})")
    print(f"written      {args.out / 'int1.gds'}, {args.out / 'tgate.gds'}")


if __name__ == "__main__":
    main()
