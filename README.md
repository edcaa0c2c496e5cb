# Parlad

Parlad is a fully differential switched-capacitor band-pass filter for the IF
of a narrowband receiver on IHP SG13G2. It is centred at 200 kHz with a
50 kHz bandwidth, clocked at 4 MHz, and its passband gain is set at
production test by a 5-bit trim code. Every analog device is an sg13_hv
transistor, a cap_cmim capacitor or an rppd resistor, and the filter works
from 3.0 to 3.6 V over -40 to 85 C.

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
 bias --> ibias1..5, vcm, vbias      code[4:0] (vddd) --> lvlshift --> trim array
```

## 2 Results

Every row of the specification that concerns the transistors is judged by
`signoff run signoff/parlad.toml` at tt, ss_cold, ss_hot and ff_hot, and the
rows still unmet are listed with their figures in `signoff/pending`. Every
figure below was printed by a bench of that command in the CI rehearsal of
commit cc8b6f2 on a fresh clone (`.ci/run`, verdict SIGNOFF OPEN), on the
schematic with estimated wire loads, at tt unless stated. Noise is an
estimate from kT/C and OTA .noise and is labelled so.

| row | figure | limit | bench that made it |
|---|---|---|---|
| f0 | 199.95 kHz (ss_cold 199.92, ss_hot 199.92, ff_hot 199.96) | 196 to 204 kHz | response, each corner |
| f0_mc | 200.41, 200.68 and 198.98 kHz (samples 1 to 3) | 196 to 204 kHz | response, tt mismatch samples |
| main_typ, main | -0.013 dB untrimmed at code 15 (ss_cold -0.046, ss_hot -0.037, ff_hot +0.035) | -1 to 1 dB, -2 to 2 dB | response, each corner |
| gain_trimmed | +0.005 dB at tt, -0.041 dB at ss_cold, -0.035 dB at ss_hot, +0.053 dB at ff_hot, code 15 picked at 3.3 V and 27 C | -0.3 to 0.3 dB | trim, each corner |
| gain_trimmed_mc | +0.009, +0.025 and -0.023 dB, code 15 each | -0.3 to 0.3 dB | trim, tt mismatch samples |
| att100, att400 | 31.0 dB, 31.8 dB (every corner within 0.03 dB) | at least 28 dB | response, each corner |
| thd | -94.9 dB with a window swing of 1.65 Vpp differential (ss_cold -84.2, ss_hot -84.2, ff_hot -107.1) | at most -60 dB | thd, each corner |
| thd_mc | -100.3, -92.3 and -98.1 dB | at most -60 dB | thd, tt mismatch samples |
| dr | 67.0 dB at 85 C (estimate: kT/C 167 uV, OTA 191 uV, 120 pF); least 66.8 dB at ff_hot | at least 68 dB | noise, each corner at 85 C; unmet, pending |
| pm_dm, pm_cm, pm_boost | 75.4, 82.1, 67.9 deg, least over five OTAs and both phases (ss_cold 74.1, 81.4, 67.7) | at least 60 deg | stability, each corner |
| startup_1us, startup_1ms | 9.88 uA (ss_cold 7.56, ss_hot 9.99, ff_hot 12.9) | at least 1 uA | startup, each corner |
| power | 7.29 mW | at most 6 mW | response, tt; unmet, pending |
| trim_low, trim_high, trim_step | -2.89 dB, +2.29 dB, 0.226 dB (the same at every corner) | at most -2, at least 2, at most 0.25 dB | trimarray, each corner, codes through the level shifters |
| clock rows (project) | gap 4.4 ns, lead 2.8 ns, window 116.7 ns, rail excursion 93 mV (over the corners: gap 3.7 to 6.6 ns, lead 2.4 to 3.8 ns, rail 77 to 107 mV) | gap 2 to 8 ns, lead 2 to 4 ns, window at least 105 ns, rail at most 150 mV | clkgen, each corner |
| start_cm_out, start_cm_in (project) | 1.9 mV, 2.8 mV (at most 4.1 and 4.8 mV at ss_hot) | at most 100 mV | response, each corner |
| step_slew, step_error (project) | 48.1 ns (INT4), 41.7 ppm at ss_cold | at most 30 ns, at most 2000 ppm | intstep, ss_cold; slewing unmet, pending |

In that rehearsal each whole-filter transient took 816 to 1146 s of CPU
(printed as `cpu_s` by every whole-filter bench), no run needed a second
attempt, and `.ci/run` took 2846 s (47 min) on 8 cores. The model, logic,
flow and layout rows are not built yet and stand in `signoff/pending` with
the other unmet rows.

## 3 Use

Two commands do all the set-up and work on a fresh machine:

| command | what it does |
|---|---|
| `make` | builds the gm/ID tables, runs the design script, checks the generated integrator netlists and simulates the whole filter at typical, then prints the table of rows |
| `make test` | runs every unit test and `signoff run` on each configuration in `signoff/` |

Further targets: `make design` prints the capacitor counts, spreads and ideal
figures; `make sizing` prints the load, feedback factor and current of every
OTA in each phase; `make netlists` writes the integrator netlists again.

## 4 Tools

The project needs ngspice, the IHP SG13G2 kit under `PDK_ROOT`, Python 3
with NumPy and pytest, and `signoff`, the sign-off command installed on the
machine (read `signoff help`). The last line of `signoff run` is its verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`.

## 5 Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block; `int1.spice` to `int5.spice` are written by `parlad/netlist.py` |
| `benches/` | ngspice decks of the benches |
| `parlad/` | design, sizing and measurement code |
| `signoff/` | the locked limits, the configuration and the pending list |
| `tests/` | unit tests, their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | the design review table and notes on design failures |
