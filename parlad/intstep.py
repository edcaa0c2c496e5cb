# ============================================================================
# intstep.py: step settling of every integrator OTA
# ============================================================================
"""Command bench: slewing time and residual settling error of each OTA.

Each integrator runs from rest (uic) with its own switches and CMFB, the
clock generator, the bias block and the loads that the other integrators put
on its outputs. Its signal inputs step as phi1 begins after start-up, sized
for a 0.4 V differential output step in the first transfer (phi1 for INT1-3,
phi2 for INT4-5). The deck runs twice, at 4 MHz throughout and with the clock
slowed to 1 MHz from that period on, which gives the settled value. At the
fall of the transfer's early phase, the residual error is
|v(4 MHz) - v(1 MHz)| over the 1 MHz step of that phase. The slewing time is
the time in the phase in which dv/dt of the differential output, toward the
step, exceeds 80 % of its peak. Feedthrough against the step as the switches
close is left out, and the time spent making it up is counted.

Prints intN_slew_ns and intN_error_ppm for each OTA, the worst of each
(slew_ns, error_ppm) and cpu_s.
"""
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from parlad import design as dsg
from parlad import loops
from parlad import measure as ms
from parlad import netlist
from parlad import post
from parlad import sizing
from parlad import spice

# ============================================================================
# Stimulus
# ============================================================================
FAST_RATE       = 4e6
SLOW_RATE       = 1e6
CLOCK_DELAY     = 20e-9     # first rising edge, as in the filter harness
CLOCK_EDGE      = 1e-9
STEP_EDGE       = 14        # rising clock edge ahead of the step, 3.52 us
STEP_HOLD       = "10p"     # latch capacitor, 0.3 ns with the switch
OUTPUT_STEP     = 0.4       # V differential at the output, first transfer
SOURCE_RESISTOR = 500
STOP_MARGIN     = 20e-9
MAX_STEPS       = (0.5e-9, 0.4e-9)  # the second for a retry after a stop

# ============================================================================
# Measurement
# ============================================================================
SAMPLE_LEAD     = 0.5e-9           # end of the phase, on the 0.5 ns steps of this bench
SLEW_FRACTION   = 0.8
SLOPE_SPAN      = 1e-9      # difference quotient of dv/dt
SLOPE_GRID      = 0.1e-9
STEP_TOLERANCE  = 0.25      # of OUTPUT_STEP, between designed and simulated

COMMON_PINS = {"vcm", "vcmi", "vbias", "vrn", "vrp", "vbp", "ibias", "p1", "p1b", "p2", "p2b", "p1e", "p1eb",
               "p2e", "p2eb", "vdd", "vss", "code0", "code1", "code2", "code3", "code4"}
OUTPUTS = ("outp", "outn")
NEXT_STAGE_SIDE = "25.77u"  # 1 pF sampling capacitor after INT3, as in the harness
OUTPUT_WIRE = "40f"
PHASE_WIRE = "300f"
VCM_WIRE = "200f"
LOAD_SWITCH = re.compile(r"^XS\S+\s+(\S+)\s+\S+\s+p1\s+p1b\s+\S+\s+\S+\s+tgate\s+"
                         r"wn=([\d.]+)u\s+wp=([\d.]+)u", re.I | re.M)
FAILED_RUN = re.compile(r"simulation\(s\) aborted|timestep too small|singular matrix", re.I)


def transfer_phase(name):
    return "p1" if dsg.INTEGRATORS[name][1] == "backward" else "p2"


# ============================================================================
# Netlist facts
# ============================================================================
def input_gains(name, circuits="circuits"):
    """Differential output step in the first transfer per volt of differential
    step on each signal input pair, from the capacitors of the p half."""
    path = Path(circuits) / f"{name.lower()}.spice"
    ports, caps, switches = sizing.read(path)
    _, per_phase = sizing.analyse(path)
    phase = transfer_phase(name)
    other = "p2" if phase == "p1" else "p1"
    feedback = per_phase[phase][0]
    inputs = [p for p in ports if p not in COMMON_PINS and p not in OUTPUTS]
    coefficients = {p: 0.0 for p in inputs}

    for _, a, b, value in caps:
        if {a, b} == {"outp", "sumn"}:
            continue
        if "sumn" in (a, b):
            node = b if a == "sumn" else a
            if node in coefficients:
                coefficients[node] -= value / feedback
            continue
        left = sizing.plate_phase(a, switches)
        right = sizing.plate_phase(b, switches)
        if right.get(phase) != "sumn":
            continue
        if left.get(phase) in coefficients:
            coefficients[left[phase]] -= value / feedback
        elif left.get(phase) == "vcm" and left.get(other) in coefficients:
            coefficients[left[other]] += value / feedback

    # an input on the n node of a pair moves outp against the pair's step
    gains = {}
    for node, value in coefficients.items():
        pair = node[:-1]
        gains[pair] = gains.get(pair, 0.0) + (value if node.endswith("p") else -value)
    if not any(gains.values()):
        raise ValueError(f"{name}: no input reaches the summing node in {phase}")
    return gains


def output_loads(name, circuits="circuits"):
    """Unswitched and switched capacitance a side on the outputs, and the
    summed widths of the phi1 switches that connect the switched part."""
    prefix = dsg.INTEGRATORS[name][0]
    load = sizing.loads(circuits)[name]
    unswitched = load["p2"]
    switched = load["p1"] - load["p2"]
    wn = wp = 0.0
    for other in dsg.INTEGRATORS:
        text = netlist.unflatten((Path(circuits) / f"{other.lower()}.spice").read_text())
        for node, n_width, p_width in LOAD_SWITCH.findall(text):
            if node == f"{prefix}p":
                wn += float(n_width)
                wp += float(p_width)
    if switched > 0 and wn == 0:
        raise ValueError(f"{name}: switched load without a switch")
    return unswitched, switched, wn, wp


def cmim_side(capacitance):
    """Side of a square cap_cmim, from C = 1.5 fF/um2 w^2 + 0.04 fF/um 4 w."""
    femto = capacitance / 1e-15
    return (math.sqrt(0.0256 + 6 * femto) - 0.16) / 3


# ============================================================================
# Deck
# ============================================================================
def edge_time():
    return CLOCK_DELAY + STEP_EDGE / FAST_RATE


def stop_time(name, rate):
    periods = 0.5 if transfer_phase(name) == "p1" else 1.0
    return edge_time() + periods / rate + STOP_MARGIN


def clock_points(rate, stop):
    """4 MHz up to the step edge, then the given rate, 50 % duty, 1 ns edges."""
    points = [(0.0, "0")]
    t = CLOCK_DELAY
    count = 0
    while t < stop:
        period = 1 / FAST_RATE if count < STEP_EDGE else 1 / rate
        points += [(t, "0"), (t + CLOCK_EDGE, "{vdd}"),
                   (t + period / 2, "{vdd}"), (t + period / 2 + CLOCK_EDGE, "0")]
        t += period
        count += 1
    return " ".join(f"{time * 1e9:.3f}n {level}" for time, level in points)


def missing_blocks(name, netlist):
    """Blocks that the deck needs and the cell netlist does not define.

    A drawn integrator arrives extracted in the cell netlist, so its schematic
    and the bench's own blocks are included only where the netlist lacks them.
    """
    defined = set(re.findall(r"(?mi)^\.subckt\s+(\S+)", Path(netlist).read_text()))
    defined = {block.lower() for block in defined}
    wanted = [name.lower(), "bias", "clkgen", "tgate", "ota", "cmfb", "trimcap"]
    if name.lower() in defined:
        wanted = wanted[1:4]
    return [block for block in wanted if block not in defined]


def deck(name, header, netlist, rate, max_step=MAX_STEPS[0], circuits="circuits",
         trim_code=dsg.TRIM_NOMINAL):
    root = Path(os.environ.get("ROOT", Path.cwd()))
    ports, _, _ = sizing.read(Path(circuits) / f"{name.lower()}.spice")
    gains = input_gains(name, circuits)
    scale = OUTPUT_STEP / sum(abs(g) for g in gains.values())
    unswitched, switched, wn, wp = output_loads(name, circuits)
    stop = stop_time(name, rate)
    edge = edge_time()
    pins = {"vss": "0", "ibias": "ib"}

    lines = [f"Parlad {name} step settling, clock {rate / 1e6:g} MHz after the step",
             header,
             f".include {Path(netlist).resolve()}",
             *[f".include {root}/circuits/{block}.spice" for block in missing_blocks(name, netlist)],
             "",
             "* ---------------------------------------------------------------- supplies and bias",
             "* The four unused bias outputs are parked at vdd. The loads return to the",
             "* bias block's own vcm, as the other integrators' plates do in the filter.",
             "VDD    vdd   0 {vdd}",
             "XBIAS  ib vdd vdd vdd vdd vcm vcmi vbias vrn vrp vbp vdd 0 bias",
             f"XWVCM  vcm   0 cparasitic c={VCM_WIRE}",
             f"XWVCMI vcmi  0 cparasitic c={VCM_WIRE}",
             "",
             "* ---------------------------------------------------------------- clock, 50 ohm and a pad",
             f"VCLK   clks  0 pwl({clock_points(rate, stop)})",
             "RCLK   clks  clk 50",
             "CCLK   clk   0   200f",
             "XCLK   clk p1 p1b p2 p2b p1e p1eb p2e p2eb vdd 0 clkgen"]
    lines += [f"XW{phase.upper():5s} {phase:5s} 0 cparasitic c={PHASE_WIRE}"
              for phase in ("p1", "p1b", "p2", "p2b", "p1e", "p1eb", "p2e", "p2eb")]

    lines += ["", "* ---------------------------------------------------------------- trim code"]
    for bit in range(dsg.TRIM_BITS):
        if f"code{bit}" in ports:
            level = "{vdd}" if trim_code >> bit & 1 else "0"
            lines.append(f"VCODE{bit} code{bit} 0 {level}")

    # The step is latched by the first rise of p1e after the edge, so it starts
    # with phi1 at every corner whatever the clock generator's delay.
    lines += ["", "* ---------------------------------------------------------------- input step",
              f"VARM   arm   0 pwl(0 0 {edge * 1e9:.3f}n 0 {edge * 1e9 + 0.1:.3f}n 1)",
              "BTRIG  trig  0 v = v(arm) * v(p1e) / {vdd}",
              "VONE   one   0 1",
              "SSTEP  one   step trig 0 latch",
              f"CSTEP  step  0 {STEP_HOLD}",
              ".model latch sw vt=0.5 vh=0.1 ron=30 roff=1e12"]
    for pair, gain in gains.items():
        half = scale / 2 if gain else 0.0
        up, down = ("+", "-") if gain >= 0 else ("-", "+")
        label = pair.upper()
        lines += [f"E{label}P  s{pair}p 0 vol='v(vcm) {up} {half:.6f}*v(step)'",
                  f"E{label}N  s{pair}n 0 vol='v(vcm) {down} {half:.6f}*v(step)'",
                  f"R{label}P  s{pair}p {pair}p {SOURCE_RESISTOR}",
                  f"R{label}N  s{pair}n {pair}n {SOURCE_RESISTOR}"]

    lines += ["", "* ---------------------------------------------------------------- integrator",
              f"XDUT   {' '.join(pins.get(p, p) for p in ports)} {name.lower()}"]

    # Switched loads are emptied to vcm in phi2, as their left plates are in the
    # filter; their right plates and the unswitched loads end on vcmi, the level of
    # the summing nodes they meet.
    lines += ["", "* ---------------------------------------------------------------- output loads"]
    for side in ("p", "n"):
        out = f"out{side}"
        if unswitched > 0:
            w = cmim_side(unswitched)
            lines.append(f"XLU{side.upper()}   {out} vcmi cap_cmim w={w:.2f}u l={w:.2f}u")
        if switched > 0:
            w = cmim_side(switched)
            lines += [f"XLS{side.upper()}A  {out} ls{side} p1 p1b vdd 0 tgate wn={wn:.2f}u wp={wp:.2f}u",
                      f"XLS{side.upper()}B  vcm ls{side} p2 p2b vdd 0 tgate wn={wn:.2f}u wp={wp:.2f}u",
                      f"XLS{side.upper()}   ls{side} vcmi cap_cmim w={w:.2f}u l={w:.2f}u"]
        if name == "INT3":
            lines.append(f"XNEXT{side.upper()} {out} 0 cap_cmim w={NEXT_STAGE_SIDE} l={NEXT_STAGE_SIDE}")
        else:
            lines.append(f"XWO{side.upper()}   {out} 0 cparasitic c={OUTPUT_WIRE}")

    lines += ["",
              ".options method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5 rshunt=1e12 itl4=60",
              f".tran 0.5n {stop * 1e9:.3f}n 0 {max_step * 1e9:.3f}n uic",
              ".control",
              "save v(outp) v(outn) v(p1e) v(p2e)",
              "run",
              "let vod = v(outp) - v(outn)",
              # Print every digit: after a breakpoint the steps are shorter than the default resolution.
              "set numdgt=15",
              "wrdata wave.txt vod v(p1e) v(p2e)",
              "rusage time",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# ============================================================================
# Figures
# ============================================================================
def read_wave(path):
    """Time, differential output and the two early phases of one run."""
    time, (vod, p1e, p2e) = ms.read_columns(path, 3)
    return time, vod, p1e, p2e


def edges(time, signal, level, rising=False):
    if rising:
        signal = -signal
        level = -level
    above = signal > level
    idx = np.where(above[:-1] & ~above[1:])[0]
    return time[idx] + (signal[idx] - level) * (time[idx + 1] - time[idx]) / (signal[idx] - signal[idx + 1])


def transfer_window(wave, level, edge, phase):
    """Sampling instants at the end of the phase ahead of the first transfer
    after the step and at the end of that transfer."""
    time, _, p1e, p2e = wave
    steps = edges(time, p1e, level, rising=True)
    steps = steps[steps > edge]
    if len(steps) == 0:
        raise ms.MeasurementError("no phi1 after the step edge")
    current, previous = (p1e, p2e) if phase == "p1" else (p2e, p1e)
    ends = edges(time, current, level)
    ends = ends[ends > steps[0]]
    if len(ends) == 0:
        raise ms.MeasurementError(f"no end of {phase} after the step")
    starts = edges(time, previous, level)
    starts = starts[starts < ends[0]]
    if len(starts) == 0:
        raise ms.MeasurementError(f"no phase ahead of {phase}")
    return starts[-1] - SAMPLE_LEAD, ends[0] - SAMPLE_LEAD


def slewing(time, values, start, stop, direction, fraction=SLEW_FRACTION, span=SLOPE_SPAN,
            grid=SLOPE_GRID):
    """Time in [start, stop] in which dv/dt in the given direction exceeds
    fraction of its peak, and the peak."""
    points = np.arange(start + span / 2, stop - span / 2, grid)
    if len(points) < 3:
        raise ms.MeasurementError("slewing window too short")
    slope = (np.interp(points + span / 2, time, values) - np.interp(points - span / 2, time, values)) / span
    toward = math.copysign(1.0, direction) * slope
    peak = toward.max()
    if not peak > 0:
        raise ms.MeasurementError("the output does not move toward its step")
    return np.count_nonzero(toward > fraction * peak) * grid, peak


def settling(fast, slow, level, edge, phase):
    """Slewing time, residual error and settled step of the first transfer."""
    fast_start, fast_end = transfer_window(fast, level, edge, phase)
    slow_start, slow_end = transfer_window(slow, level, edge, phase)
    settled = ms.sample(slow[0], slow[1], [slow_start, slow_end])
    step = settled[1] - settled[0]
    if abs(step) < 1e-6:
        raise ms.MeasurementError("no settled step in the transfer phase")
    reached = ms.sample(fast[0], fast[1], [fast_end])[0]
    error = abs(reached - settled[1]) / abs(step)
    slew, _ = slewing(fast[0], fast[1], fast_start, fast_end, step)
    return slew, error, step


# ============================================================================
# Runs
# ============================================================================
def run(folder, label, texts):
    """Run the first deck, and the next one if a run stops or fails."""
    path = Path(folder) / label
    for attempt, text in enumerate(texts, 1):
        try:
            log = loops.run_deck(folder, label, text)
            if not FAILED_RUN.search(log):
                return read_wave(path / "wave.txt")
        except spice.SimulationError:
            pass
        (path / "run.log").replace(path / f"run{attempt}.log")
        print(f"note: {label} attempt {attempt} failed, see run{attempt}.log", file=sys.stderr)
    raise spice.SimulationError(f"ngspice failed in {path}")


def measure(name, folder, header, netlist, level):
    # A PSP transient can stop on a time step too small at one step limit and
    # pass at the next, so each run gets one retry with a shorter limit.
    texts = {label: [deck(name, header, netlist, rate, max_step) for max_step in MAX_STEPS]
             for label, rate in (("fast", FAST_RATE), ("slow", SLOW_RATE))}
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {label: pool.submit(run, folder, f"{name.lower()}_{label}", text)
                for label, text in texts.items()}
        waves = {label: job.result() for label, job in jobs.items()}
    slew, error, step = settling(waves["fast"], waves["slow"], level, edge_time(), transfer_phase(name))
    if abs(abs(step) - OUTPUT_STEP) > STEP_TOLERANCE * OUTPUT_STEP:
        raise ms.MeasurementError(f"{name}: settled step {step:.3f} V, designed {OUTPUT_STEP} V")
    return slew, error


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    names = [arg.upper() for arg in argv] or list(dsg.INTEGRATORS)
    if any(name not in dsg.INTEGRATORS for name in names):
        print(f"usage: python3 -m parlad.intstep [{' '.join(dsg.INTEGRATORS)}]", file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    level = float(os.environ["SIGNOFF_VDD"]) / 2
    folder.mkdir(parents=True, exist_ok=True)

    figures, failed = {}, False
    for name in names:
        try:
            figures[name] = measure(name, folder, header, netlist, level)
        except (ms.MeasurementError, spice.SimulationError, ValueError) as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            failed = True
            continue
        slew, error = figures[name]
        print(f"{name.lower()}_slew_ns = {slew * 1e9:.2f}")
        print(f"{name.lower()}_error_ppm = {error * 1e6:.1f}")
    if failed:
        return 1

    _, slew = ms.worst({name: s for name, (s, _) in figures.items()}, lowest=False)
    _, error = ms.worst({name: e for name, (_, e) in figures.items()}, lowest=False)
    print(f"slew_ns = {slew * 1e9:.2f}")
    print(f"error_ppm = {error * 1e6:.1f}")
    cpu = [post.cpu_seconds(folder / f"{name.lower()}_{label}")
           for name in names for label in ("fast", "slow")]
    if None not in cpu:
        print(f"cpu_s = {sum(cpu):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
