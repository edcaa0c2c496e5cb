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

Every row of the specification that concerns the transistors is judged by
`signoff run signoff/parlad.toml` at tt, ss_cold, ss_hot and ff_hot, with
INT1 simulated as the extraction of its layout, and INT1 alone by
`signoff run signoff/int1.toml`. Rows still unmet are listed in
`signoff/pending`. The figures below were printed by the benches of that
command in the CI rehearsal of commit 426124c on a fresh clone (`.ci/run`,
4458 s; the commits after it change only documents and one unit test), at
tt unless stated. It ended SIGNOFF PASS for int1 and SIGNOFF OPEN for
parlad, with 48 of 58 items passed and every other item in the pending list.
Noise is an estimate from kT/C and OTA .noise and is labelled so.

| row | figure | limit | bench that made it |
|---|---|---|---|
| f0 | 200.17 kHz (ss_cold 200.16, ss_hot 200.14, ff_hot 200.17) | 196 to 204 kHz | response, each corner |
| f0_mc | 200.16, 200.17 and 200.19 kHz (samples 1 to 3) | 196 to 204 kHz | response, tt mismatch samples |
| main_typ, main | +0.24 dB untrimmed at code 15 (ss_cold +0.21, ss_hot +0.21, ff_hot +0.28) | -1 to 1 dB, -2 to 2 dB | response, each corner |
| gain_trimmed | +0.08 dB at tt (code 14), +0.04 dB at ss_cold and +0.05 dB at ss_hot (code 14), -0.04 dB at ff_hot (code 13) | -0.3 to 0.3 dB | trim, each corner |
| gain_trimmed_mc | +0.07, +0.08 and +0.08 dB (code 14 each) | -0.3 to 0.3 dB | trim, tt mismatch samples |
| att100, att400 | 31.06 dB, 31.81 dB (least 31.05 and 31.80 over the corners) | at least 28 dB | response, each corner |
| thd | -84.1 dB over a window of 1.68 Vpp differential (ss_cold -84.4, ss_hot -80.0, ff_hot -91.2) | at most -60 dB | thd, each corner |
| thd_mc | -83.7, -84.0 and -83.8 dB (samples 1 to 3) | at most -60 dB | thd, tt mismatch samples |
| dr | 69.0 dB at 85 C (estimate: kT/C 144 uV, OTA 139 uV, 155 pF); least 68.8 dB at ff_hot | at least 68 dB | noise, each corner at 85 C |
| pm_dm, pm_cm, pm_boost | 83.6, 85.4, 77.4 deg, least over five OTAs and both phases (least over the corners 83.1, 84.9, 76.4) | at least 60 deg | stability, each corner |
| startup_1us, startup_1ms | 9.88 uA (ss_cold 7.56, ff_hot 12.93) | at least 1 uA | startup, each corner |
| power | 5.20 mW | at most 6 mW | response, tt |
| trim_low, trim_high, trim_step | -2.89 dB, +2.29 dB, 0.226 dB | at most -2 dB, at least 2 dB, at most 0.25 dB | trimarray, each corner |
| int1_settling (int1) | at most 225 ppm, at ss_hot, on the extracted INT1 | at most 2000 ppm | int1step, each corner |
| step_slew, step_error (project) | 29.7 ns, 197 ppm at ss_cold | at most 30 ns, 2000 ppm | intstep, ss_cold |
| dc_gain, dc_gain_swing (project) | 106.5, 106.2 dB (least 98.1 and 94.6 at ss_hot) | at least 80 dB | stability, each corner |
| pair_saturation, tail_headroom (project) | 213, 436 mV (least 187, 358 mV at ss_cold) | at least 0, 300 mV | stability, each corner |
| start_cm_out, start_cm_in (project) | 2.4, 11.1 mV (worst 5.1 mV at ss_cold, 17.1 mV at ff_hot) | at most 100 mV | response, each corner |
| start_cm_in_record, trim_cm_in_start, thd_cm_in_start (project) | 30.1, 22.1, 12.4 mV (worst 83.0, 65.4, 18.4 mV) | at most 100 mV | response at 5.5 us, trim at 6.0 us, thd at 11.5 us |
| vcm_shift, vcm_ripple (project) | -0.32 mV, 2.6 mV (worst -0.71 mV at ss_cold, 5.7 mV at ss_hot) | within 5 mV, at most 10 mV | response, each corner |
| fit_f0_spread, fit_gain_spread (project) | 0.0010 %, 0.0005 dB (worst 0.0064 %, 0.0062 dB at ss_cold) | at most 0.1 %, 0.05 dB | response, each corner |
| iref_band, start_inject, bias_rail (project) | 9.88 uA, 0.00001 nA, 16.4 mV (worst 7.56 uA, 0.0023 nA, 17.8 mV) | 5 to 16 uA, at most 10 nA, at most 150 mV | startup, each corner |

The untrimmed gain of the extracted filter is about +0.24 dB at code 15, so
the trim picks code 14 at every tt sample and a hold run follows each pick.
On the three mismatch samples, where the row vcm_shift is not judged, VCM
read -6.6, -3.7 and -10.9 mV from VDD/2, the offset of the new error
amplifier (doc/failures/vcm-shift.md).

Each whole-filter transient took 880 to 1100 s of CPU (printed as `cpu_s`)
with the truncation-error tolerance doubled in its first attempt, and the
whole CI run took 4458 s against a target of 60 minutes. Three of the eight
THD runs and one trim run stopped in that first attempt and were run again
at the default tolerance (`retries`), up to 1930 s in all. The model, logic
and flow rows are not built yet and stand in `signoff/pending`.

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
temperature that the corners leave out.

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
