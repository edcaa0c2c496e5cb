# Parlad

Parlad is a fully differential switched-capacitor band-pass filter for the IF
of a narrowband receiver on IHP SG13G2. It is centred at 200 kHz with a
50 kHz bandwidth, clocked at 4 MHz, and its passband gain is set at
production test by a 5-bit trim code. Every analog device is an sg13_hv
transistor, a cap_cmim capacitor or an rppd resistor, and the filter works
from 3.0 to 3.6 V over -40 to 85 C.

Every integrator uses a gain-boosted telescopic cascode OTA whose summing
nodes sit at their own common mode vcmi (about 1.2 V), apart from the output
common mode VCM = VDD/2. The right plates of the sampling capacitors idle on
vcmi and the left plates on VCM, so no common-mode charge moves between
phases. Both levels are driven by class-AB followers in the bias block, and
an error amplifier holds VCM to its divider within a millivolt.

The filter is a fourth-order band-pass derived from a doubly terminated
second-order LC ladder through the bilinear transform. The exact bilinear
ladder is realised with forward and backward Euler integrators only, by
placing C_L = T^2/4L across each inductor and C_R = T/2R across each
termination. The load's C_R is kept as a real element, which leaves an extra
pole at z = 0.014, and the prototype is pre-tuned by 0.99313 to bring the
centre back to 200 kHz.

## 1 Block diagram

The five integrators below share one clock generator, one bias block and
the level shifters of the trim code.

```
            +--------+    v1     +--------+    vx     +--------+   vo
 inp/inn -->|  INT1  |---------->|  INT2  |---------->|  INT3  |-----> outp/outn
 (trim)     |  BE    |<----------|  BE    |<----------|  BE    |
            +--------+    C2     +--------+   C_L2    +--------+
              ^   |                 ^   |                 ^
           i1 |   | v1           i2 |   | vx - vo         | i2
            +--------+           +--------+               |
            |  INT4  |           |  INT5  |---------------+
            |  FE    |           |  FE    |
            +--------+           +--------+

 clk --> clkgen --> p1 p1b p2 p2b p1e p1eb p2e p2eb (all integrators)
 bias --> ibias1..5, vcm, vcmi, vbias, vrn, vrp, vbp   code[4:0] (vddd) --> lvlshift --> trim array
```

## 2 Results

Every row of the specification is judged by `signoff run
signoff/parlad.toml` at tt, ss_cold, ss_hot and ff_hot, with INT1 simulated
as the extraction of its layout (fingers merged), and INT1 alone by `signoff
run signoff/int1.toml`. The figures below were printed by the benches of
that command in the CI rehearsal of commit 5fe3a66 on a fresh clone
(`.ci/run`), at tt unless stated. It ended SIGNOFF PASS for int1 and SIGNOFF
OPEN for parlad: 69 of 77 spec items met, the eight rows of the wide
setting open in `signoff/pending` (the wide setting is built by its own
issue), and all five planted faults caught (four in parlad, one in int1).
The view column says whether a figure comes from the transistors
(schematic, with INT1 extracted), the real-number model or the register's
RTL and routed layout. Noise is an estimate from kT/C and OTA .noise and is
labelled so.

| row | figure | limit | view | bench |
|---|---|---|---|---|
| f0 | 200.17 kHz (ss_cold 200.15, ss_hot 200.14, ff_hot 200.18) | 196 to 204 kHz | transistors | response, each corner |
| f0_mc | 200.17, 200.18 and 200.18 kHz (samples 1 to 3) | 196 to 204 kHz | transistors | response, tt mismatch samples |
| main_typ, main | +0.010 dB untrimmed at code 15 (ss_cold -0.031, ss_hot -0.021, ff_hot +0.054) | -1 to 1 dB, -2 to 2 dB | transistors | response, each corner |
| gain_trimmed | +0.009 dB (code 15 at every corner; ss_cold -0.026, ss_hot -0.018, ff_hot +0.056) | -0.3 to 0.3 dB | transistors | trim, each corner |
| gain_trimmed_mc | +0.009, +0.006 and +0.010 dB (code 15 each) | -0.3 to 0.3 dB | transistors | trim, tt mismatch samples |
| att100, att400 | 31.07 dB, 31.81 dB (least 31.06 and 31.79 over the corners) | at least 28 dB | transistors | response, each corner |
| thd | -85.5 dB over a window of 1.64 Vpp differential (ss_cold -81.2, ss_hot -81.7, ff_hot -90.4) | at most -60 dB | transistors | thd, each corner |
| thd_mc | -85.4, -84.0 and -85.2 dB (samples 1 to 3) | at most -60 dB | transistors | thd, tt mismatch samples |
| dr | 69.3 to 69.9 dB at 85 C over the corners, least at ff_hot (estimate: kT/C and OTA noise with correlated charges) | at least 68 dB | transistors, estimate | noise, each corner at 85 C |
| pm_dm, pm_cm, pm_boost | least over five OTAs, both phases and the corners 83.7, 85.0, 76.3 deg, each OTA in its integrator's own network with its switches | at least 60 deg | transistors | stability, each corner |
| startup_1us, startup_1ms | 9.88 uA (ss_cold 7.56, ff_hot 12.93) | at least 1 uA | transistors | startup, each corner |
| power | 5.20 mW | at most 6 mW | transistors | response, tt |
| trim_low, trim_high, trim_step | -2.89 dB, +2.29 dB, 0.226 dB | at most -2 dB, at least 2 dB, at most 0.25 dB | transistors | trimarray, each corner |
| model_f0, model_f0_mc | 0.0015% (worst 0.0071% at ss_hot); 0.0008 to 0.0057% on the samples, with the kit's capacitor draw of each | at most 1% | model against transistors | response, each corner and sample |
| model_trim, model_trim_mc | -0.053 to +0.043 dB over the corners; -0.016 to -0.001 dB over 20 seeds, code 15 each | -0.3 to 0.3 dB | model | modeltrim, each corner and 20 seeds |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0, 0 | RTL in Icarus | logic, once |
| flow_route, flow_setup/hold_slow/fast | 0 violations; setup 15.17 and 15.66 ns, hold 0.459 and 0.192 ns (slow, fast), 5% derate | 0, at least 0 ns | routed register | flow, once |
| int1_settling (int1) | at most 218 ppm, at ss_hot (11 to 218 ppm over the corners) | at most 2000 ppm | INT1 extracted | int1step, each corner |
| trim_shift_pick, trim_shift_code, trim_shift_gain (project) | +1.453 dB with ten units beside each input branch; code 15 to 5; -0.063 dB held | at least 1 dB, at least 3 codes, -0.3 to 0.3 dB | transistors | trim, tt |
| clock_gap, clock_lead_min/max, clock_window (project) | least gap 3.33 ns over the eight phase lines (ff_hot); lead 2.38 to 3.76 ns; window at least 114.4 ns | 2 to 8 ns, 2 to 4 ns, at least 105 ns | transistors | clkgen, each corner |
| vcm_start, vcmi_start, vcm_loop_pm (project) | vcm -0.64 to +0.31 mV from VDD/2 and vcmi 1.178 to 1.276 V after both ramps; VCM loop 83.6 deg | within 5 mV, 1.0 to 1.4 V, at least 60 deg | transistors | startup, each corner |
| step_slew, step_error (project) | 29.7 ns, 177 ppm at ss_cold | at most 30 ns, 2000 ppm | transistors | intstep, ss_cold |
| dc_gain, dc_gain_swing (project) | least 98.0 and 94.6 dB at ss_hot | at least 80 dB | transistors | stability, each corner |
| pair_saturation, tail_headroom (project) | least 187 and 358 mV at ss_cold | at least 0, 300 mV | transistors | stability, each corner |
| start_cm_in_record, trim_cm_in_start, thd_cm_in_start (project) | 30.1, 22.1, 12.3 mV (worst 82.8, 65.3, 18.5 mV) | at most 100 mV | transistors | response at 5.5 us, trim at 6.0 us, thd at 11.5 us |
| vcm_shift, vcm_ripple (project) | -0.31 mV, 2.6 mV (worst -0.71 mV at ss_cold, 5.7 mV at ss_hot) | within 5 mV, at most 10 mV | transistors | response, each corner |
| fit_f0_spread, fit_gain_spread (project) | 0.0034 %, 0.0031 dB (the worst over the corners) | at most 0.1 %, 0.05 dB | transistors | response, each corner |
| iref_band, start_inject, bias_rail (project) | 9.88 uA, 0.00001 nA, 16.4 mV (worst 7.56 uA, 0.0023 nA, 17.8 mV) | 5 to 16 uA, at most 10 nA, at most 150 mV | transistors | startup, each corner |

In every whole-filter bench INT1 is the extraction of its layout and every
other block its schematic with estimated wire loads. The input branch of
INT1 is drawn 10.3 fF short of its design value, because the extracted
wiring beside it had raised the untrimmed gain by 0.23 dB
(doc/failures/extracted-gain-and-fingers.md); the trim keeps code 15 at
every corner and sample. The trim reading fits the band-edge pole pairs
freely over a record to 22 us, and the bench at tt also trims a filter
whose gain ten added units beside each input branch raise by 1.45 dB. On the
three mismatch samples, where the row vcm_shift is not judged, VCM read
-6.6, -3.7 and -10.9 mV from VDD/2, the offset of its error amplifier
(doc/failures/vcm-shift.md). Every record of the whole filter is read 1.5 ns
ahead of the p1e edge, and the largest sample of the response fit's residual
is printed (fit_residual_peak_uv): 0.29 uV at tt, at most 0.98 uV over the
corners and samples (doc/failures/response-disturbance-ss-cold.md).

### Cost of the whole-filter transients

`make test` prints the CPU and stops of every whole-filter transient after
the sign-off logs. In the CI rehearsal of commit 5fe3a66 the 27 whole-filter
transients (7 response, 7 THD, 10 trim readings and holds, 3 of the shifted
trim case) took 21,508 s of CPU, 520 to 840 s for a transient that did not
stop. Six stopped with "timestep too small" (the THD at ss_cold twice, the
trim at ss_cold, on tt samples 2 and 3, and in the shifted case) and ran
again from the start with other step control; the CPU of each stopped
attempt is counted. That CI run took 4064 s, with `make speed` running
beside its last 17 minutes. A second rehearsal on commit b82036b, where the
shifted trim case runs inside the trim bench at tt so that it starts with
the first benches, printed the same 77 spec items to the digit, the same
verdicts and the same six stops, and took 3088 s on an otherwise idle
machine (22,585 s of CPU in its whole-filter transients), against the 45
minutes that plan section 8.1 sets. A third, on commit bf605c7, printed the
same again and took 3352 s (24,629 s of CPU). `make speed` on commit 91bb3d6 ran the tt
response, the THD at tt, ss_hot and ss_cold and the trim reading of 728a0a9
and 91bb3d6 side by side in one batch: 5228 against 5478 s of CPU, a ratio
of 1.048 against the 0.6 that plan section 8.1 aims at (response and THD
1.00, the same decks; the trim reading 1.44, its record now 22 us for the
free poles), with every figure within its precision. The cause of the stops
and five attempts at a cheaper transient are in
doc/failures/transient-cost.md; the ratio, the stops and the CI wall time
stay open in `signoff/pending`, beside the eight rows of the wide setting
and the parts not built yet (the wide setting, and the drawn INT2 to INT5,
whose limits are locked).

## 3 Use

Two commands do all the set-up and work on a fresh machine:

| command | what it does |
|---|---|
| `make` | builds the gm/ID tables, runs the design script, checks the generated integrator netlists, draws INT1 and simulates the whole filter at typical, then prints the table of rows |
| `make test` | runs every unit test and `signoff run` on each configuration in `signoff/` |

Further targets: `make design` prints the capacitor counts, spreads and ideal
figures; `make sizing` prints the load, feedback factor and current of every
OTA in each phase; `make netlists` writes the integrator netlists again;
`make layout` draws INT1 into `build/layout/int1.gds`, measures LU.b and
the wide-metal spacing on it, and writes its extraction with the fingers of
each transistor merged. `make logic` runs the trim register's testbench
and reset test in Icarus, and `make flow` takes the register through the
stock OpenROAD flow. `make model-thd` and `make model-spectrum` run the long
records on the real-number model (THD against amplitude at ss_cold, a
1.6 Vpp spectrum at tt) into `build/model/`. `python3 doc/plots.py` draws
the datasheet's plots from a sign-off run. `python3 -m parlad.crossings
BENCH` runs one bench at the crossings of process, passives, supply and
temperature that the corners leave out. `make speed` runs the whole-filter
decks of commit 728a0a9 (`REFERENCE`) and of HEAD side by side in their own
work trees and prints each transient's cpu_s, stops and timepoints, the
ratio and every figure against its precision; `python3 -m parlad.speed
profile RUN_FOLDER` prints where one run spent its timepoints. `make test`
ends with the CPU and stops of every whole-filter transient of the sign-off
run (`python3 -m parlad.cost`) and the open items in `signoff/pending`.

## 4 Tools

The project needs ngspice, the IHP SG13G2 kit under `PDK_ROOT`, Python 3
with NumPy, pytest and gdstk, a Python with the klayout module (`PYTHON_EXE`)
for the kit's PCells, Icarus Verilog for the model and the register,
OpenROAD-flow-scripts under `FLOW_HOME` with OpenROAD and Yosys, matplotlib
for the plots only, and `signoff`, the sign-off command installed on the
machine (read `signoff help`). The last line of `signoff run` is its verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`.

## 5 Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block; `int1.spice` to `int5.spice` are written by `parlad/netlist.py`, INT1 flat with one instance a drawn unit |
| `model/` | the real-number SystemVerilog model of the filter and its stimulus testbench |
| `rtl/` | the trim-code register and its testbenches |
| `flow/` | the register's configuration and constraints for the stock OpenROAD flow |
| `layout/` | the INT1 drawing script, the PCell maker, the rule measurement and the finger merge of the extraction |
| `benches/` | ngspice decks of the benches |
| `parlad/` | design, sizing and measurement code |
| `signoff/` | the locked limits, the configuration and the pending list |
| `tests/` | unit tests, their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | the datasheet, its plots and the script that draws them, the design review table and notes on design failures |
