==========================
Parlad IF band-pass filter
==========================

1. Description
==============

Parlad is a fully differential switched-capacitor band-pass filter for the IF
of a narrowband receiver on IHP SG13G2. It is centred at 200 kHz with a
50 kHz bandwidth and is clocked at 4 MHz. Its passband gain is set at
production test by a 5-bit trim code held in a small register on the 1.2 V
logic supply. Every analog device is an sg13_hv transistor, a cap_cmim
capacitor or an rppd resistor, and the filter works from 3.0 to 3.6 V over
-40 to 85 C.

The filter is a fourth-order band-pass derived from a doubly terminated
second-order LC ladder through the bilinear transform. The bilinear ladder is
realised with forward and backward Euler integrators only, by placing
C_L = T^2/4L across each inductor and C_R = T/2R across each termination. The
load's C_R is kept as a real element, which leaves an extra pole at
z = 0.014, and the prototype is pre-tuned by 0.99313 to bring the centre back
to 200 kHz. Node swings are equalised, and the capacitors are whole units of
50 fF. The input branch of INT1 is a trim array of 7.00 fF units, drawn
10.3 fF short of its design value because the wiring of the drawn block adds
that much to it.

Five integrators realise the ladder. Each one contains a gain-boosted
telescopic cascode OTA, switched-capacitor common-mode feedback, CMOS
transmission gates with half-width dummies and its capacitor array. The OTA
summing nodes sit at their own common mode vcmi (about 1.2 V), apart from the
output common mode VCM = VDD/2. The right plates of the sampling capacitors
idle on vcmi and the left plates on VCM, so no common-mode charge moves
between phases. The blocks shared by all integrators are listed below.

- A two-phase non-overlapping clock generator of static CMOS gates makes
  phi1, phi2 and their early copies for bottom-plate sampling.
- A self-biased beta-multiplier current reference with start-up sets the
  OTA currents from an rppd resistor. Class-AB followers drive VCM and vcmi,
  and an error amplifier holds VCM to its divider.
- Five level shifters take the code bits from the 1.2 V logic supply to VDD
  levels for the 5-bit binary-weighted input capacitor array of INT1.
- The trim-code register (section 4) holds the code.

The first integrator (INT1) is drawn, and its extraction is simulated in
place of its schematic in every whole-filter testbench.

2. Block diagram
================

The output is that of INT3, read once per period at the end of phi1. The
five integrators share one clock generator, one bias block and the level
shifters of the trim code.

::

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
    bias --> ibias1..5, vcm, vcmi, vbias, vrn, vrp, vbp
    code[4:0] (vddd) --> lvlshift --> trim array of INT1

BE marks a backward Euler integrator, which updates in phi1, and FE a
forward Euler integrator, which updates in phi2.

3. Pins
=======

The pins of the filter are those of the subcircuit ``parlad`` in
``circuits/parlad.spice``.

.. list-table::
   :header-rows: 1
   :widths: 14 10 22 54

   * - Pin
     - Type
     - Level
     - Function
   * - inp, inn
     - analog in
     - common mode VDD/2
     - Differential input. The testbenches drive it through 500 ohm a side.
   * - outp, outn
     - analog out
     - common mode VDD/2
     - Differential output of INT3, valid at the end of phi1. The testbenches
       load it with 1 pF a side.
   * - clk
     - digital in
     - VDD
     - 4 MHz filter clock. The testbenches drive it through 500 ohm and
       200 fF with 1 ns edges.
   * - code0 .. code4
     - digital in
     - vddd
     - Trim code from the register, code0 the least significant bit.
   * - vdd
     - supply
     - 3.0 to 3.6 V
     - Analog supply of every block but the register.
   * - vddd
     - supply
     - 1.08 to 1.32 V
     - Logic supply of the register and of the level-shifter inputs.
   * - vss
     - ground
     - 0 V
     - Common ground.

4. Trim-code register
=====================

The register is a 5-bit shift register written in SystemVerilog
(``rtl/trim_register.sv``) on the vddd supply, and its outputs drive
code0 to code4. Serial data is shifted in most significant bit first on the
rising edge of the serial clock. The load strobe is sampled on the same edge
and copies the shift register into the output register, so the register has
one clock. The asynchronous reset is active low. It sets the output register
to the nominal code 15 (5'b01111) and the shift register to zero. Its ports
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 16 64

   * - Port
     - Direction
     - Function
   * - sdata
     - in
     - Serial data, most significant bit first.
   * - sclk
     - in
     - Serial clock, rising edge. Timed at a 20 ns period.
   * - load
     - in
     - Load strobe. While it is high, the next rising edge of sclk copies
       the shift register to the output register and the shift register
       holds.
   * - rst_n
     - in
     - Asynchronous reset, active low.
   * - code[4:0]
     - out
     - Trim code to code0 .. code4, code[0] the least significant bit.

The output register holds one field, described below.

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 66

   * - Field
     - Bits
     - Reset
     - Function
   * - code
     - 4:0
     - 15
     - Input capacitor of INT1 in units of its LSB, 38 + code. The gain
       changes by 20 log10((38 + code)/53) dB from code 15, from -2.89 dB at
       code 0 to +2.29 dB at code 31, and a step is at most 0.226 dB (design
       values of ``parlad.design``).

5. Operating conditions
=======================

Every figure of section 6 is judged at the four corners below, which are
those of ``signoff/parlad.limits.toml``. The passives (rppd and cap_cmim)
take the kit's typical, worst-case (wcs) or best-case (bcs) models.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 28

   * - Corner
     - MOS
     - VDD
     - vddd
     - Temperature
     - Passives
   * - tt
     - tt
     - 3.3 V
     - 1.2 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 3.0 V
     - 1.08 V
     - -40 C
     - wcs
   * - ss_hot
     - ss
     - 3.0 V
     - 1.08 V
     - 85 C
     - wcs
   * - ff_hot
     - ff
     - 3.6 V
     - 1.32 V
     - 85 C
     - bcs

The crossings that these ranges allow (ss at -40 C and 3.0 V with bcs
passives, ff at 85 C and 3.0 V with wcs passives, ff at -40 C and 3.6 V, and
ff with wcs passives at -40 C and 3.0 V) are run by hand with
``python3 -m parlad.crossings BENCH``, outside CI. Their results are kept in
section 7 of the design review table (``doc/design_review.rst``).

6. Electrical characteristics
=============================

Each row below is a figure printed by a testbench and judged by
``signoff run``. The worst figure is taken over the corners, or over the
fixed-seed mismatch samples at tt for the rows ending in ``_mc``. Typical is
the figure at tt, or the span over the samples. Status is the verdict of
``signoff``, and a stretch row gates nothing.

The view is read from the cell netlist of each testbench run. In the
testbenches that list INT1 (response, thd, trim and intstep) INT1 is Magic's
capacitance-only extraction of its layout, with the fingers of each
transistor merged into one device, and every other block is its schematic
with estimated wire loads. The tables that ``signoff`` writes label these
items schematic all the same. The model rows come from the real-number
model, whose OTA figures are taken from block runs of the schematic OTAs at
the same corner, and the logic and flow rows from the register's RTL and
its routed layout.

6.1 Filter
----------

.. The tables of section 6 are printed by doc/plots.py, for example
   python3 doc/plots.py --table results --signoff build/signoff/parlad --run "CI rehearsal of commit 5fe3a66"

The figures below were printed by ``signoff run signoff/parlad.toml`` in the CI rehearsal of commit 5fe3a66.

.. list-table::
   :header-rows: 1
   :widths: 9 30 10 10 12 10 8 11

   * - Row
     - Parameter
     - Limit
     - Typical
     - Worst
     - View
     - Bench
     - Status
   * - main_typ
     - centre-band gain of the untrimmed filter at its nominal code, transistors
     - -1 to 1 dB
     - 0.00959 dB
     - 0.00959 dB (tt)
     - schematic, INT1 extracted
     - response
     - met
   * - main
     - centre-band gain of the untrimmed filter at its nominal code stays inside the trim range, transistors
     - -2 to 2 dB
     - 0.00959 dB
     - 0.0538 dB (ff_hot)
     - schematic, INT1 extracted
     - response
     - met
   * - f0
     - centre frequency, geometric centre of the -3 dB band fitted from one transient, transistors
     - 196 to 204 kHz
     - 200.17 kHz
     - 200.18 kHz (ff_hot)
     - schematic, INT1 extracted
     - response
     - met
   * - f0_mc
     - centre frequency over fixed-seed mismatch at typical, transistors
     - 196 to 204 kHz
     - 200.17 to 200.18 kHz (3 samples)
     - 200.18 kHz (tt sample 3)
     - schematic, INT1 extracted
     - response
     - met
   * - gain_trimmed
     - centre-band gain with the code picked at 3.3 V and 27 C and held at this corner, transistors
     - -0.3 to 0.3 dB
     - 0.00907 dB
     - 0.0557 dB (ff_hot)
     - schematic, INT1 extracted
     - trim
     - met
   * - gain_trimmed_mc
     - trimmed centre-band gain over fixed-seed mismatch at typical, transistors
     - -0.3 to 0.3 dB
     - 0.00596 to 0.00979 dB (3 samples)
     - 0.00979 dB (tt sample 3)
     - schematic, INT1 extracted
     - trim
     - met
   * - att100
     - attenuation at 100 kHz below the centre-band gain, transistors
     - at least 28 dB
     - 31.07 dB
     - 31.06 dB (ff_hot)
     - schematic, INT1 extracted
     - response
     - met
   * - att400
     - attenuation at 400 kHz below the centre-band gain, transistors
     - at least 28 dB
     - 31.81 dB
     - 31.79 dB (ss_cold)
     - schematic, INT1 extracted
     - response
     - met
   * - thd
     - THD at 1.6 Vpp differential output and 200 kHz, transistors
     - at most -60 dB
     - -85.53 dB
     - -81.24 dB (ss_cold)
     - schematic, INT1 extracted
     - thd
     - met
   * - thd_mc
     - THD over fixed-seed mismatch at typical, transistors
     - at most -60 dB
     - -85.38 to -84.04 dB (3 samples)
     - -84.04 dB (tt sample 2)
     - schematic, INT1 extracted
     - thd
     - met
   * - thd_stretch
     - stretch THD within the same power
     - at most -70 dB
     - -85.53 dB
     - -81.24 dB (ss_cold)
     - schematic, INT1 extracted
     - thd
     - met (stretch)
   * - dr
     - 1.6 Vpp differential sine over estimated output noise to 2 MHz (kT/C and OTA .noise), estimate
     - at least 68 dB
     - 69.64 dB (85 C)
     - 69.34 dB (ff_hot temp=85)
     - schematic
     - noise
     - met
   * - dr_stretch
     - stretch dynamic range within the same power, estimate
     - at least 72 dB
     - 69.64 dB (85 C)
     - 69.34 dB (ff_hot temp=85)
     - schematic
     - noise
     - missed (stretch)
   * - pm_dm
     - least differential-loop phase margin of every OTA in each phase, switched capacitors as average load
     - at least 60 deg
     - 84.11 deg
     - 83.73 deg (ff_hot)
     - schematic
     - stability
     - met
   * - pm_cm
     - least common-mode-loop phase margin of every OTA in each phase, switched capacitors as average load
     - at least 60 deg
     - 85.43 deg
     - 84.99 deg (ss_hot)
     - schematic
     - stability
     - met
   * - pm_boost
     - least phase margin of the regulated-cascode booster loops
     - at least 60 deg
     - 77.44 deg
     - 76.34 deg (ff_hot)
     - schematic
     - stability
     - met
   * - startup_1us
     - reference current 50 us after a 1 us supply ramp from zero; a reference that stays off reads below 0.1 uA
     - at least 1 uA
     - 9.88 uA
     - 7.56 uA (ss_cold)
     - schematic
     - startup
     - met
   * - startup_1ms
     - reference current 50 us after a 1 ms supply ramp from zero
     - at least 1 uA
     - 9.88 uA
     - 7.56 uA (ss_cold)
     - schematic
     - startup
     - met
   * - power
     - supply power averaged over the response transient, transistors
     - at most 6 mW
     - 5.2 mW
     - 5.2 mW (tt)
     - schematic, INT1 extracted
     - response
     - met
   * - trim_low
     - gain change from the nominal code to code 0
     - at most -2 dB
     - -2.89 dB
     - -2.89 dB (tt)
     - schematic
     - trimarray
     - met
   * - trim_high
     - gain change from the nominal code to code 31
     - at least 2 dB
     - 2.29 dB
     - 2.29 dB (ff_hot)
     - schematic
     - trimarray
     - met
   * - trim_step
     - largest gain step between adjacent codes
     - at most 0.25 dB
     - 0.226 dB
     - 0.226 dB (tt)
     - schematic
     - trimarray
     - met
   * - model_f0
     - real-number model centre frequency against the transistor run of the same bench, absolute error
     - at most 1 %
     - 0.00147 %
     - 0.00715 % (ss_hot)
     - model
     - response
     - met
   * - model_trim
     - centre-band gain after the trim procedure, on the model
     - -0.3 to 0.3 dB
     - -0.00879 dB
     - -0.0527 dB (ss_hot)
     - model
     - modeltrim
     - met
   * - model_trim_mc
     - centre-band gain after the trim procedure, on the model, for every mismatch seed
     - -0.3 to 0.3 dB
     - -0.0165 to -0.00147 dB (20 samples)
     - -0.0165 dB (tt sample 13)
     - model
     - modeltrim
     - met
   * - logic_bench
     - self-checking bench around the model
     - at most 0
     - 0
     - 0 (tt)
     - RTL
     - logic
     - met
   * - logic_reset
     - outputs that are unknown after reset, Icarus
     - at most 0
     - 0
     - 0 (tt)
     - RTL
     - logic
     - met
   * - flow_route
     - violations left after detailed routing
     - at most 0
     - 0
     - 0 (tt)
     - routed logic
     - flow
     - met
   * - flow_setup_slow
     - worst setup slack at the slow corner with a 5% derate
     - at least 0 ns
     - 15.17 ns
     - 15.17 ns (tt)
     - routed logic
     - flow
     - met
   * - flow_hold_slow
     - worst hold slack at the slow corner with a 5% derate
     - at least 0 ns
     - 0.459 ns
     - 0.459 ns (tt)
     - routed logic
     - flow
     - met
   * - flow_setup_fast
     - worst setup slack at the fast corner with a 5% derate
     - at least 0 ns
     - 15.66 ns
     - 15.66 ns (tt)
     - routed logic
     - flow
     - met
   * - flow_hold_fast
     - worst hold slack at the fast corner with a 5% derate
     - at least 0 ns
     - 0.192 ns
     - 0.192 ns (tt)
     - routed logic
     - flow
     - met
   * - wide_f0
     - centre frequency of the wide setting, geometric centre of the -3 dB band fitted from one transient, transistors
     - 196 to 204 kHz
     -
     -
     -
     - wide
     - pending
   * - wide_bw
     - -3 dB bandwidth of the wide setting, transistors
     - 95 to 105 kHz
     -
     -
     -
     - wide
     - pending
   * - wide_gain_trimmed
     - centre-band gain of the wide setting with the code picked in the narrow setting at 3.3 V and 27 C and held at this corner, transistors
     - -0.3 to 0.3 dB
     -
     -
     -
     - wide
     - pending
   * - wide_att50
     - attenuation of the wide setting at 50 kHz below its centre-band gain, transistors
     - at least 28 dB
     -
     -
     -
     - wide
     - pending
   * - wide_att800
     - attenuation of the wide setting at 800 kHz below its centre-band gain, transistors
     - at least 28 dB
     -
     -
     -
     - wide
     - pending
   * - wide_thd
     - THD of the wide setting at 1.6 Vpp differential output and 200 kHz, transistors
     - at most -60 dB
     -
     -
     -
     - widethd
     - pending
   * - wide_dr
     - dynamic range of the wide setting at 85 C: 1.6 Vpp differential sine over estimated output noise to 2 MHz (kT/C and OTA .noise), estimate
     - at least 68 dB
     -
     -
     -
     - noise
     - pending
   * - wide_power
     - supply power of the wide setting averaged over its response transient, transistors
     - at most 6 mW
     -
     -
     -
     - wide
     - pending
   * - clock_gap
     - least non-overlap gap between phi1 and phi2
     - 2 to 8 ns
     - 3.96 ns
     - 3.33 ns (ff_hot)
     - schematic
     - clkgen
     - met
   * - clock_lead_min
     - least lead of an early phase on its falling edge
     - at least 2 ns
     - 2.83 ns
     - 2.38 ns (ff_hot)
     - schematic
     - clkgen
     - met
   * - clock_lead_max
     - largest lead of an early phase on its falling edge
     - at most 4 ns
     - 2.83 ns
     - 3.76 ns (ss_hot)
     - schematic
     - clkgen
     - met
   * - clock_early_rise
     - an early phase never rises before its late phase
     - at most 0 ns
     - -0.113 ns
     - -0.0993 ns (ff_hot)
     - schematic
     - clkgen
     - met
   * - clock_window
     - least settling window a phase
     - at least 105 ns
     - 117.58 ns
     - 114.38 ns (ss_hot)
     - schematic
     - clkgen
     - met
   * - clock_rail
     - largest excursion of any internal clock-generator node beyond either rail, which would forward-bias a drain junction
     - at most 150 mV
     - 93.11 mV
     - 106.53 mV (ff_hot)
     - schematic
     - clkgen
     - met
   * - shifter_high
     - lowest level-shifter output for a logic one, share of VDD
     - at least 90 %
     - 100 %
     - 100 % (tt)
     - schematic
     - trimarray
     - met
   * - shifter_low
     - highest level-shifter output for a logic zero, share of VDD
     - at most 10 %
     - 1.72e-07 %
     - 2.15e-05 % (ss_hot)
     - schematic
     - trimarray
     - met
   * - thd_swing
     - differential peak-to-peak swing over the window in which the THD is read, so that the distortion is read at the swing of the specification
     - at least 1.6 V
     - 1.64 V
     - 1.63 V (ss_cold)
     - schematic, INT1 extracted
     - thd
     - met
   * - start_cm_out
     - worst OTA output common-mode error at the end of a run started from rest with the clock running
     - at most 100 mV
     - 2.5 mV
     - 5.08 mV (ss_cold)
     - schematic, INT1 extracted
     - response
     - met
   * - start_cm_in
     - worst OTA input common-mode error at the end of a run started from rest with the clock running
     - at most 100 mV
     - 11.18 mV
     - 17.34 mV (ff_hot)
     - schematic, INT1 extracted
     - response
     - met
   * - start_cm_in_record
     - worst summing-node common-mode error against vcmi at the first sample of the fitted response record
     - at most 100 mV
     - 30.07 mV
     - 82.78 mV (ss_hot)
     - schematic, INT1 extracted
     - response
     - met
   * - thd_cm_in_start
     - worst summing-node common-mode error against vcmi at the first sample that the THD reading uses
     - at most 100 mV
     - 12.31 mV
     - 18.46 mV (ff_hot)
     - schematic, INT1 extracted
     - thd
     - met
   * - trim_cm_in_start
     - worst summing-node common-mode error against vcmi at the first sample that the trim reading uses, worse of the pick and hold runs
     - at most 100 mV
     - 22.13 mV
     - 65.33 mV (ss_hot)
     - schematic, INT1 extracted
     - trim
     - met
   * - vcm_shift
     - mean of VCM minus VDD/2 over the fitted record, with every CMFB reference and bottom plate as its load
     - -5 to 5 mV
     - -0.314 mV
     - -0.712 mV (ss_cold)
     - schematic, INT1 extracted
     - response
     - met
   * - vcm_ripple
     - peak-to-peak ripple of VCM over the fitted record
     - at most 10 mV
     - 2.55 mV
     - 5.66 mV (ss_hot)
     - schematic, INT1 extracted
     - response
     - met
   * - fit_f0_spread
     - centre frequency of the check fit (one numerator tap and a ramp more) of the same record against the fit that the bench reports
     - at most 0.1 %
     - 0.00336 %
     - 0.00336 % (tt)
     - schematic, INT1 extracted
     - response
     - met
   * - fit_gain_spread
     - gain at 200 kHz of the check fit (one numerator tap and a ramp more) of the same record against the fit that the bench reports
     - at most 0.05 dB
     - 0.00306 dB
     - 0.00306 dB (tt)
     - schematic, INT1 extracted
     - response
     - met
   * - dc_gain
     - least differential DC gain of every OTA in each phase at zero differential output
     - at least 80 dB
     - 106.5 dB
     - 98.04 dB (ss_hot)
     - schematic
     - stability
     - met
   * - dc_gain_swing
     - least differential DC gain of every OTA in each phase at a differential output of +-0.8 V
     - at least 80 dB
     - 106.2 dB
     - 94.61 dB (ss_hot)
     - schematic
     - stability
     - met
   * - pair_saturation
     - least VDS minus VDSAT of the input pair of every OTA in each phase, summing nodes returned to vcmi
     - at least 0 mV
     - 213.2 mV
     - 186.7 mV (ss_cold)
     - schematic
     - stability
     - met
   * - tail_headroom
     - least voltage across the input-pair tail source of every OTA in each phase
     - at least 300 mV
     - 435.6 mV
     - 357.8 mV (ss_cold)
     - schematic
     - stability
     - met
   * - iref_band_1us
     - reference current 50 us after a 1 us supply ramp, inside the band that the corners and crossings span, so that a reference stuck high or at a second state fails
     - 5 to 16 uA
     - 9.88 uA
     - 7.56 uA (ss_cold)
     - schematic
     - startup
     - met
   * - iref_band_1ms
     - reference current 50 us after a 1 ms supply ramp, inside the band that the corners and crossings span
     - 5 to 16 uA
     - 9.88 uA
     - 7.56 uA (ss_cold)
     - schematic
     - startup
     - met
   * - start_inject
     - current of the start-up pull-down once the reference runs, after the 1 ms ramp
     - at most 10 nA
     - 1.18e-05 nA
     - 0.00234 nA (ff_hot)
     - schematic
     - startup
     - met
   * - bias_rail
     - largest excursion of any bias-block node beyond either rail during both supply ramps
     - at most 150 mV
     - 16.37 mV
     - 17.85 mV (ff_hot)
     - schematic
     - startup
     - met
   * - vcm_start_1us
     - vcm minus VDD/2 20 us after a 1 us supply ramp, unloaded, so that only the error amplifier's own offset remains and a vcm latched at a rail fails; the same band as vcm_shift
     - -5 to 5 mV
     - -0.291 mV
     - -0.64 mV (ss_cold)
     - schematic
     - startup
     - met
   * - vcm_start_1ms
     - vcm minus VDD/2 20 us after a 1 ms supply ramp, unloaded
     - -5 to 5 mV
     - -0.291 mV
     - -0.64 mV (ss_cold)
     - schematic
     - startup
     - met
   * - vcmi_start_1us
     - summing-node level vcmi 20 us after a 1 us supply ramp, within 0.2 V of its designed 1.2 V, so that a replica or follower latched toward a rail fails
     - 1 to 1.4 V
     - 1.18 V
     - 1.28 V (ss_hot)
     - schematic
     - startup
     - met
   * - vcmi_start_1ms
     - summing-node level vcmi 20 us after a 1 ms supply ramp, within 0.2 V of its designed 1.2 V
     - 1 to 1.4 V
     - 1.18 V
     - 1.28 V (ss_hot)
     - schematic
     - startup
     - met
   * - vcm_loop_pm
     - phase margin of the loop that holds vcm to its divider (error amplifier and class-AB followers), from the closed-loop response to a signal at the divider
     - at least 60 deg
     - 83.9 deg
     - 83.59 deg (ss_cold)
     - schematic
     - startup
     - met
   * - step_slew
     - longest slewing time of any OTA in its transfer phase after a 0.4 V output step
     - at most 30 ns
     -
     - 29.7 ns (ss_cold)
     - schematic, INT1 extracted
     - intstep
     - met
   * - step_error
     - largest residual settling error of any OTA at the end of its transfer phase
     - at most 2000 ppm
     -
     - 177.2 ppm (ss_cold)
     - schematic, INT1 extracted
     - intstep
     - met
   * - model_untrimmed
     - untrimmed centre-band gain of the model at code 15 and at the corner, inside the range that the trim array covers
     - -2 to 2 dB
     - -0.00879 dB
     - -0.0527 dB (ss_hot)
     - model
     - modeltrim
     - met
   * - model_untrimmed_mc
     - untrimmed centre-band gain of the model at code 15 over the mismatch seeds, inside the range that the trim array covers
     - -2 to 2 dB
     - -0.0165 to -0.00147 dB (20 samples)
     - -0.0165 dB (tt sample 13)
     - model
     - modeltrim
     - met
   * - model_f0_mc
     - real-number model centre frequency against the transistor run of the same mismatch sample, every capacitor at the kit's draw of that run, absolute error
     - at most 1 %
     - 0.000769 to 0.00571 % (3 samples)
     - 0.00571 % (tt sample 3)
     - model
     - response
     - met
   * - trim_shift_pick
     - untrimmed gain at the trim point with ten trim-array units added beside each input branch of INT1 as a stimulus of the bench, transistors
     - at least 1 dB
     - 1.45 dB
     - 1.45 dB (tt)
     - schematic, INT1 extracted
     - trim
     - met
   * - trim_shift_code
     - codes by which the trim procedure lowers the code from 15 under the shifted stimulus, transistors
     - at least 3
     - 10
     - 10 (tt)
     - schematic, INT1 extracted
     - trim
     - met
   * - trim_shift_gain
     - centre-band gain under the shifted stimulus with the code that the trim procedure picked, transistors
     - -0.3 to 0.3 dB
     - -0.0627 dB
     - -0.0627 dB (tt)
     - schematic, INT1 extracted
     - trim
     - met

6.2 Drawn INT1
--------------

The drawn INT1 has its own configuration, ``signoff/int1.toml``, which also
requires zero DRC errors and an LVS match. Both passed in the same run.

The figures below were printed by ``signoff run signoff/int1.toml`` in the CI rehearsal of commit 5fe3a66.

.. list-table::
   :header-rows: 1
   :widths: 9 30 10 10 12 10 8 11

   * - Row
     - Parameter
     - Limit
     - Typical
     - Worst
     - View
     - Bench
     - Status
   * - int1_settling
     - residual settling error of the drawn and extracted INT1 at the end of its transfer phase after a 0.4 V differential output step, loaded by its next stages
     - at most 2000 ppm
     - 11.4 ppm
     - 217.6 ppm (ss_hot)
     - extracted
     - int1step
     - met

6.3 Open rows
-------------

A row that is not met stands in ``signoff/pending`` and is still run and
printed. In the run of section 6.1 every row of the narrow setting was met;
the eight rows of the wide setting stand open until that setting is built.
The list also holds rows of the project's own: three on the cost of a
whole-filter transient, its stops and the CI wall time (section 14), and
the parts not built yet, the wide setting and the drawn INT2 to INT5. The stretch row
dr_stretch is printed unmet (section 14) and gates nothing.

The rows below stand in ``signoff/pending`` with the reasons given there.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Row
     - Reason
   * - wide_f0
     - the wide setting is built by its own issue
   * - wide_bw
     - the wide setting is built by its own issue
   * - wide_gain_trimmed
     - the wide setting is built by its own issue
   * - wide_att50
     - the wide setting is built by its own issue
   * - wide_att800
     - the wide setting is built by its own issue
   * - wide_thd
     - the wide setting is built by its own issue
   * - wide_dr
     - the wide setting is built by its own issue
   * - wide_power
     - the wide setting is built by its own issue

6.4 Supply power at every corner
--------------------------------

The specification bounds power at tt only. The response testbench prints the
average supply power (VDD and vddd) over its fitted record at every corner.
The figures below come from the CI rehearsal of commit 5fe3a66, and only the
one at tt is judged.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Corner or sample
     - Power
     - Note
   * - tt
     - 5.20 mW
     - row power
   * - tt samples 1, 2, 3
     - 5.27, 5.32, 4.96 mW
     - mismatch samples
   * - ss_cold
     - 3.61 mW
     -
   * - ss_hot
     - 4.75 mW
     -
   * - ff_hot
     - 7.42 mW
     - 3.6 V and the highest reference current

7. Frequency response
=====================

The response is fitted from one transient of the whole filter per corner,
driven by eleven tones from 100 to 400 kHz of 20 mV a side. The fit has the
filter's own structure (its two pole pairs started from the design, a slow
real mode and a constant) over 72 samples from 5.5 us, each read 1.5 ns
before the falling edge of p1e, and a check fit with one more numerator tap
and a ramp gives the spread rows of section 6. The centre frequency is the
geometric centre of the -3 dB band of the fit. The largest sample of the
fit's residual is printed at every corner (fit_residual_peak_uv): 0.16 to
0.49 uV over the corners and 0.84 to 0.98 uV on the mismatch samples in the
run of section 6.1.

.. figure:: img/response.png
   :width: 100%

   Fitted magnitude response at code 15 at the four corners (response
   testbench, CI rehearsal of commit 5fe3a66, records refitted by
   ``doc/plots.py`` with the fit of ``parlad.post``). The triangles mark
   28 dB below the centre-band gain at tt at 100 and 400 kHz. The corners
   differ by about 0.08 dB in the passband.

8. Gain trim
============

The trim procedure measures the centre-band gain at code 15 at 3.3 V and
27 C, with the process and mismatch of the part, and picks the code that
brings it closest to 0 dB. The gain is read from a 200 kHz tone over 64
samples from 6.0 us to 22 us, fitted together with the free response of
both band-edge pole pairs, which are freed from the setting's design poles,
so that a centre moved by 2% still reads within 0.02 dB. The pick takes the
gain to follow C0 + code, with C0 the 38 units of the input branch plus the
wiring drawn beside it (1.47 units). A gain error may scale the whole gain
or come from capacitance beside the input branch, and the two causes call
for different codes. When the pick moves the code, both codes are read at
the trim point side by side, and the code is picked again from the reading
farther from code 15; a code already read is not run again. The code is
then held at the corner. The figure below shows the gain change of the trim
array against its code.

.. figure:: img/trim.png
   :width: 100%

   Gain change from code 15 and step between adjacent codes (trimarray
   testbench, CI rehearsal of commit 5fe3a66). The testbench drives the code
   through the level shifters and prints only the change at codes 0 and 31
   and the largest and smallest step, which are plotted over the designed
   curve. The four corners agree within 0.001 dB.

The untrimmed spread and the codes picked in the CI rehearsal of commit
5fe3a66 are given in the table below, on transistors with INT1 extracted.
The untrimmed gain at the corner comes from the response testbench and the
untrimmed gain at the trim point from the trim testbench. Where the code
stays 15 at the trim point itself (tt and its samples), the pick run is the
trimmed figure and no hold run follows. The last line is the trim
testbench's shifted case at tt: ten units of the trim array added beside
each input branch of INT1, a stimulus of the testbench and not a part of
the product.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 12 28

   * - Corner or sample
     - Untrimmed, at the corner
     - Untrimmed, at 3.3 V and 27 C
     - Code
     - Trimmed, at the corner
   * - tt
     - +0.010 dB
     - +0.009 dB
     - 15
     - +0.009 dB
   * - tt sample 1
     - +0.005 dB
     - +0.009 dB
     - 15
     - +0.009 dB
   * - tt sample 2
     - +0.008 dB
     - +0.006 dB
     - 15
     - +0.006 dB
   * - tt sample 3
     - +0.004 dB
     - +0.010 dB
     - 15
     - +0.010 dB
   * - ss_cold
     - -0.031 dB
     - -0.026 dB
     - 15
     - -0.026 dB
   * - ss_hot
     - -0.021 dB
     - -0.026 dB
     - 15
     - -0.018 dB
   * - ff_hot
     - +0.054 dB
     - +0.053 dB
     - 15
     - +0.056 dB
   * - tt, shifted case
     -
     - +1.453 dB
     - 5 (codes 7 and 5 read)
     - -0.063 dB

The untrimmed gain therefore spans -0.031 to +0.054 dB over the corners and
+0.004 to +0.008 dB over the three mismatch samples on transistors. On the
model, over 20 mismatch seeds at tt, it spans -0.016 to -0.001 dB and the
trim keeps code 15 for every seed (section 12). Both are far inside the
-2.89 to +2.29 dB that the trim array covers.

9. Distortion
=============

The THD testbench drives a 200 kHz tone of 0.45 V peak a side. The output
builds up with the slowest poles of the band edges, so the distortion is read
over one period of 200 kHz from 14 us, where the differential swing is
1.64 Vpp at tt. The free response is removed by deflation with a denominator
fitted from the record, and the harmonics up to 1.8 MHz are summed.

.. figure:: img/thd.png
   :width: 100%

   Differential output over the reading window and the levels of its
   harmonics at tt (THD testbench, CI rehearsal of commit 5fe3a66, read again
   by ``doc/plots.py`` with the functions of ``parlad.post``).

Long spectra and THD against amplitude run on the real-number model as
make targets (section 12). The model is linear apart from its swing limit,
so they give the headroom of the swing and not a distortion figure.

10. Noise and dynamic range
===========================

The noise figures are an estimate. ngspice has no periodic noise analysis and
its devices are silent in a transient, so the output noise is the kT/C noise
of every sampling capacitor times its noise gain to the output, plus the OTA
noise from ``.noise`` of each integrator in each phase, integrated to 2 MHz.
The dynamic range is a 1.6 Vpp differential sine over that noise. The
estimate at 85 C at each corner is given below (noise testbench, CI
rehearsal of commit 5fe3a66). Each OTA's charge in each phase is injected
once, with its signs and delays on every capacitor of its summing node, and
the mean of its squared response is taken over 0 to fs/2, so charges of one
OTA sample on several capacitors add as amplitudes and not as powers.

.. list-table::
   :header-rows: 1
   :widths: 18 16 16 16 16 18

   * - Corner at 85 C
     - kT/C
     - OTA
     - Total
     - Capacitance
     - Dynamic range
   * - tt
     - 143.8 uV
     - 118.7 uV
     - 186.5 uV
     - 154.8 pF
     - 69.64 dB
   * - ss_cold, ss_hot
     - 137.1 uV
     - 118.0 uV
     - 180.9 uV
     - 170.3 pF
     - 69.90 dB
   * - ff_hot
     - 151.6 uV
     - 119.6 uV
     - 193.1 uV
     - 139.3 pF
     - 69.34 dB

The capacitance follows the kit's cap_cmim corner. ss_cold and ss_hot give
the same figures because the noise testbench runs both at 85 C with the same
models.

11. Layout of INT1
==================

INT1 with its OTA, CMFB, switches, trim array and capacitors is drawn by
``layout/int1.py`` from the kit's PCells. The capacitors are unit cells in
one common-centroid array for both halves with a ring of dummies, and the
input pair is interdigitated. The drawn block is about 493 um by 432 um.
Besides the kit's DRC deck, ``layout/rules.py`` measures two rules on the
GDS. In the CI rehearsal of commit 5fe3a66 the farthest N+ area outside a well lay
14.3 um from a substrate tie (LU.b, at most 20 um), and no wide-metal
spacing rule was broken (least margin 0.16 um, on Metal5). The extraction
that the testbenches simulate has 235 transistors after the fingers of each
are merged, from 346 in Magic's netlist, and 1331 wiring capacitors.

.. figure:: img/int1_layout.png
   :width: 100%

   INT1 as drawn by ``make layout`` in the CI rehearsal of commit 5fe3a66,
   rendered with the kit's layer properties.

12. Real-number model
=====================

The model (``model/parlad_model.sv``) holds the five integrators as charge
balances on their summing nodes, solved once a phase in Icarus. The
capacitor counts are read from the integrator netlists, with the wiring
allowance of INT1's input branch added back. Each OTA has its DC gain, an
input offset, a soft limit at its output swing and an exponential settling
error exp(-window/tau) in its transfer phase, with tau = 1/(2 pi GBW beta).
Gain, GBW, offset and swing come from one block deck
(``benches/ota_block.sp``) that runs all five schematic OTAs in the
networks of their transfer phases at the same corner, with the corner's
mismatch sample.

The response testbench runs the model after the transistors on the same
eleven tones and fits it with the same code. In both testbenches every
capacitor unit of the model takes the value that the kit draws for it on
the run's header, read from a run of the response deck's own netlist with
its analysis taken out, so that at a mismatch sample or seed the model and
the transistors hold the same capacitors. The trim testbench on the model
(``modeltrim``) picks the code at 3.3 V and 27 C with the procedure of the
transistor trim and holds it at the corner. The figures of the model are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 14 16 16

   * - Corner or seeds
     - f0, model
     - f0 error against transistors
     - Code
     - Untrimmed
     - Trimmed
   * - tt
     - 200.17 kHz
     - 0.0015%
     - 15
     - -0.009 dB
     - -0.009 dB
   * - ss_cold
     - 200.16 kHz
     - 0.0064%
     - 15
     - -0.052 dB
     - -0.052 dB
   * - ss_hot
     - 200.16 kHz
     - 0.0071%
     - 15
     - -0.053 dB
     - -0.053 dB
   * - ff_hot
     - 200.19 kHz
     - 0.0064%
     - 15
     - +0.043 dB
     - +0.043 dB
   * - tt, 20 seeds
     - 200.145 to 200.214 kHz
     - 0.0008 to 0.0057% (3 samples)
     - 15
     - -0.016 to -0.001 dB
     - -0.016 to -0.001 dB

The f0 error is read by the response testbench against the transistor run
of the same corner or sample (row model_f0). The model's centre frequency at
a corner, 20 seeds and the trim columns come from ``modeltrim`` (rows
model_trim, model_trim_mc, model_untrimmed and model_untrimmed_mc), all from
the CI rehearsal of commit 5fe3a66. The model's own run takes 6 to 15 s of
CPU in the response testbench, and a ``modeltrim`` run 10 to 27 s.

The model is linear apart from its swing limit, so its long records show
the headroom of the swing, not the distortion of the transistors, which the
THD rows take from transistor transients. They are make targets and are not
run in CI.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Target
     - Record
     - Result
   * - ``make model-thd``
     - ss_cold, 0.2 to 2.4 Vpp differential output in 0.2 V steps, 100
       periods of 200 kHz each after 600 clock periods of settling
     - THD -194.2 dB at every level, the numerical floor of the reading;
       the swing limit is not reached
   * - ``make model-spectrum``
     - tt, 1.6 Vpp, 800 periods of 200 kHz (250 Hz bins)
     - THD -212.3 dB, SFDR 186.9 dB

Both were run by hand on commit d2ba1e2's tree (49 s and 26 s of CPU).

13. Register implementation
===========================

``python3 -m parlad.flow`` takes the register through the stock
OpenROAD-flow-scripts flow for ihp-sg13g2 with the slow and fast Liberty
corners, a 20 ns serial clock and a 100 um core, and times the routed
layout with one corner loaded at a time and a 5% derate. The flow's own
``make lvs`` fails as installed and is not run. The reset test runs on the
RTL only. The figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Slow corner
     - Fast corner
     - Limit
   * - Worst setup slack, 5% derate
     - 15.17 ns
     - 15.66 ns
     - at least 0
   * - Worst hold slack, 5% derate
     - 0.459 ns
     - 0.192 ns
     - at least 0
   * - Violations after detailed routing
     - 0
     -
     - at most 0

The register synthesises to 29 cells with 10 flip-flops. The flow took 53 s
of wall time on two cores, and the logic testbench and reset test of
section 4 reported no failure and no unknown output (rows logic_bench and
logic_reset), all in the CI rehearsal of commit 5fe3a66.

14. Known limitations
=====================

The limitations below are known.

- The dynamic range of 69.3 dB at ff_hot is an estimate, and it misses the
  stretch goal of 72 dB. By the estimate of section 10, kT/C and OTA noise
  would both have to fall by about 2.7 dB, which takes nearly twice the
  capacitance and twice the OTA current, beyond the 6 mW of the power row.
- The supply power is 7.42 mW at ff_hot. Only the typical figure is bounded.
- On the three mismatch samples VCM sits -6.6, -3.7 and -10.9 mV from VDD/2 (the
  offset of its error amplifier), beyond the 5 mV that the row vcm_shift
  holds at the corners. That row is not judged on mismatch samples.
- Only three mismatch samples run on transistors. The model's 20 seeds
  cover capacitor matching and the OTAs' own mismatch, but not the
  mismatch of the switches, clock generator and bias block.
- The slewing and settling rows of the integrators (step_slew and step_error)
  run in CI at ss_cold only. The slewing time there is 29.7 ns against a
  limit of 30 ns.
- The whole-filter records are short (23.6 us for the response, 19.3 us for
  THD), so THD is read over one period while the output is still building
  up, at a swing of about 1.64 Vpp. A THD figure near -70 dB moved by more
  than 15 dB with the solver's tolerances (``doc/failures``), so THD
  figures below about -75 dB are set by the simulator as much as by the
  circuit. Since every record is read 1.5 ns ahead of the phase edge, the
  worst corner reads -81.2 dB (ss_cold) where -76.6 dB (ss_hot) was read
  0.5 ns ahead.
- One whole-filter transient in four to six stops with "timestep too
  small" a few nanoseconds after a clock edge (six stops in 27 transients in
  the run of section 6.1), and runs again from the start with other step
  control. The cause is the simulator's: a Newton solve that fails once is
  not recovered, because the kit's OSDI devices start the next, shorter step
  from the failed iterate. Each bench prints its stops.
- A whole-filter transient took 520 to 840 s of CPU when it did not stop in
  the run of section 6.1, and ``make speed`` on commit 91bb3d6 measured 1.048
  of commit 728a0a9's CPU side by side; five attempts at a cheaper one failed
  (``doc/failures``). CI therefore took 3088 s and 3352 s in the rehearsals
  of commits b82036b and bf605c7, against an aim of 45 minutes.
- The model is linear apart from its swing limit, and the register's reset
  test runs on its RTL only, not on the routed netlist.
- The second bandwidth setting of the specification is not designed.
