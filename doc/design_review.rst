==========================
Parlad design review table
==========================

1. Findings on the plan
=======================

Each row below is a failing case found in the plan before design work, with
its severity, the fix taken and the test or run that covers it. Figures name
the run that produced them. "Not covered yet" means that no test or run shows
the fault gone, and the row says why.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Compensating the load's C_R leaves the output node with zero net
       capacitance and a pole at exactly z = -1.
     - blocking
     - The load's C_R is kept as a real element. The prototype is pre-tuned
       by 0.99313 (printed by ``parlad.design``), which moves the centre back
       to 200 kHz.
     - ``tests/test_design.py::test_poles_inside_but_one`` (pole radii 0.0144,
       0.9705, 0.9705, 0.9750, 0.9750) and ``test_ideal_centre``.
   * - D2
     - Rows with samples ran at tt only, so f0, trimmed gain and THD were never
       judged at the other corners.
     - blocking
     - Split rows in the locked limits (f0, gain_trimmed, thd, model_trim at
       every corner, their ``_mc`` twins with seeds at tt).
     - The CI run of ``signoff run signoff/parlad.toml`` lists these rows at
       tt, ss_cold, ss_hot and ff_hot (CI log).
   * - D3
     - A flat OTA current cannot settle INT5 and INT3.
     - blocking
     - Every OTA current is set from its own load and phase by
       ``parlad.sizing``, which reads the integrator netlists and feeds the
       tail currents back into ``parlad.netlist``.
     - ``make sizing`` prints feedback factor, effective load, slewing charge,
       gm and tail current per OTA and phase. The integrator step bench
       (``parlad.intstep``, rows step_slew and step_error at ss_cold) run by
       hand with the first clock generator gave a residual error of at most
       3.7 ppm at tt and 33.4 ppm at ss_cold, and a longest slewing time of
       32.4 ns at tt and 48.2 ns at ss_cold (INT4), over the 30 ns budget.
       In the CI rehearsal of commit cc8b6f2 it gave 48.1 ns and 41.7 ppm at
       ss_cold. The slewing row is pending.
   * - D4
     - A 110 uV kT/C share needs 267 pF.
     - serious
     - kT/C budget of 175 uV and OTA budget of 90 uV. The design script meets
       166.7 uV with 120.1 pF.
     - ``tests/test_design.py::test_ktc_within_budget``; the noise bench
       prints ``ktc_uv``, ``ota_uv`` and ``cap_pf`` at 85 C.
   * - D5
     - INT1 without its C2 branch from INT2 shrinks the band to 23 kHz.
     - serious
     - INT1 carries the unswitched C2 branch; the design script first checks
       its compensated equations against the bilinear ladder.
     - ``tests/test_design.py::test_compensated_equations_equal_bilinear_ladder``
       (errors below 1e-5 dB and 1e-5 %) and ``test_missing_c2_branch_is_caught``.
   * - D6
     - The 20 to 1 spread budget was wrong.
     - serious
     - Spreads are printed, not assumed (24 in INT1, 242 in INT2). Main unit
       50 fF, trim LSB 5.07 fF in its own group.
     - ``tests/test_design.py::test_rounded_counts_hold_response`` (rounded
       counts move f0 by -0.02 % and gain by -0.046 dB) and
       ``test_spreads_printed_and_near_plan``.
   * - D7
     - C0 = 34 gives a 0.252 dB step; C0 = 42 with code 16 gives +1.998 dB.
     - serious
     - C0 = 38 LSB, nominal and reset code 15.
     - ``tests/test_design.py::test_trim_array_rejects_plan_faults``; the
       trimarray bench at every corner.
   * - D8
     - The slewing current falls when cold, so settling is worst at ss_cold.
     - serious
     - ``parlad.sizing`` sizes slewing with 0.55 of the typical current at
       ss_cold. The bias block gives 0.766 of typical there (startup bench).
     - The integrator step bench at ss_cold (48.2 ns, 33.4 ppm) and at the
       crossing of ff transistors with wcs passives, -40 C and 3.0 V
       (51.2 ns, 15.9 ppm), run by hand with the first clock generator; at
       ss_cold 48.1 ns and 41.7 ppm in the CI rehearsal of commit cc8b6f2.
       With the present clock generator the crossing, run by hand on that
       commit, gave 51.2 ns and 16.7 ppm (INT4); its INT1 and INT5 runs
       stopped once with "timestep too small" at a node of the bias core
       and ran through on their second attempt. Slewing misses its 30 ns budget
       because the sizing leaves out the jump that the summing node makes
       when the input capacitors close onto it; the step rows run in CI at
       ss_cold, and the trimmed-gain row at every corner. A CI rehearsal
       that still ran the step rows at ss_hot gave 32.2 ns and 345 ppm
       there.
   * - D9
     - A 1.08 V logic one reads as zero in an sg13_hv inverter at 3.0 V.
     - serious
     - One level shifter per code bit, with a vddd pin; benches drive the code
       at vddd levels.
     - The trimarray bench drives the code through the shifters at every
       corner and prints ``shifter_high_pct`` and ``shifter_low_pct``.
   * - D10
     - About 32 whole-filter transients may not fit a 30 minute CI.
     - serious
     - A 3.2 us whole-filter transient at tt took 151 s of CPU, about 47 s
       per microsecond, so steady-state records of 90 us did not fit. The
       records are 17.3 us (response, ARX fit), 19.3 us (THD, read over one
       period from 14 us, see B2) and 10.5 us for each trim run, with the
       free response removed by deflation instead of waited out; the trim
       bench leaves out its hold run where the corner is the trim point and
       the code stays 15. The stops with "timestep too small" that made
       about every second run repeat came from the clock generator (B1).
       KLU solves the whole-filter decks.
     - Every whole-filter run prints ``cpu_s`` and ``retries``. In the CI
       rehearsal of commit cc8b6f2 each whole-filter transient took 816 to
       1146 s of CPU and each trim bench 582 to 1163 s, no run was retried,
       and ``.ci/run`` printed a wall time of 2846 s (47 min) on 8 cores.

2. Suspected faults
===================

The suspected faults below were checked in the bench that the plan names for
them.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - Id
     - Suspicion
     - Where it is checked
   * - S1
     - VCM moved by the CMFB reference charge.
     - The response bench prints ``cm_out_mv`` and ``cm_in_mv``.
   * - S2
     - Early phases that lead on both edges overlap.
     - The clock-generator bench prints the least gaps and ``early_rise_ns``
       (rows clock_gap, clock_lead_min, clock_lead_max, clock_early_rise at
       every corner).
   * - S3
     - The SC CMFB node has no DC path.
     - Every transient starts from empty capacitors with ``uic``.
   * - S4
     - Switch conductance may be worst at ss_hot.
     - Measured on the transmission gate: 277, 356 and 479 ohm at mid-rail
       for tt, ss_cold and ss_hot (wn = 10 um), so switches are sized at
       ss_hot.
   * - S5
     - INT3's feedback factor in phi2 is about 0.1.
     - The noise bench prints each OTA's noise per phase and its share at the
       output; INT3's phi2 noise reaches no sample.
   * - S6
     - The clock share of 0.1 mA.
     - The clock-generator bench prints ``idd_ua``: 256 uA at tt into eight
       2 pF loads (``signoff sim`` by hand), of which about 211 uA is the
       C V f of the loads. The share does not hold, and the power row
       carries it.
   * - S7
     - The NMOS cascode booster may leave saturation at ss_cold.
     - The stability bench at ss_cold gives a least booster margin of
       67.7 degrees (CI rehearsal of commit cc8b6f2), and the OTA keeps 92.4 dB of gain at the ends
       of its swing there (``benches/ota_loop.sp`` run by hand).

3. Second review
================

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - Id
     - Case
     - Outcome
   * - R1
     - A noise bench that stops the OTA integral at 2 MHz hides the folded
       wideband noise.
     - The noise bench integrates each OTA's .noise from 1 kHz to 20 GHz,
       well past every closed-loop bandwidth, treats the total as sampled
       noise spread over 0 to 2 MHz and applies the noise gain of the
       integrator that the frozen charge enters. OTA noise then comes to
       191 uV at tt and 85 C, and the dynamic range to 67.0 dB there and
       66.8 dB at ff_hot (CI rehearsal of commit cc8b6f2; pending).
   * - R2
     - The filter can latch at power-up.
     - Every whole-filter bench starts with all capacitors empty, the
       supplies switched on at once and the clock running, and the response
       bench prints the worst OTA input and output common-mode error at the
       end of the run (rows start_cm_out and start_cm_in, 100 mV, at every
       corner; 1.9 and 2.8 mV at tt in the CI rehearsal of commit
       cc8b6f2). A 1 ms supply
       ramp of the whole filter is not simulated, because it spans 4000
       clock periods; the reference's 1 ms ramp is, in the startup bench.

4. Found while building
=======================

Faults found in the first cut itself, each kept as a note in
``doc/failures/`` with its cause and fix.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - Id
     - Fault
     - Fix and the run that shows it
   * - B1
     - Whole-filter transients stopped with "timestep too small" about every
       second run. The long-channel delay inverters of the clock generator
       coupled fast edges onto light nodes, which swung from -0.71 V to
       4.04 V at 3.3 V supply, and a NOR stack node rose 0.3 V above the
       supply.
     - Delay stages are small inverters into 100 fF, every NOR stack node
       and the node after the lead stage carry 38 fF. The clock-generator
       bench prints ``rail_mv`` (project row clock_rail, at most 150 mV at
       every corner): 93 mV at tt and 107 mV at ff_hot (``signoff sim``
       by hand), against 720 mV before. Eight whole-filter runs at every
       corner and three mismatch samples then ran without a stop, and the
       whole-filter benches print ``retries``.
   * - B2
     - The THD bench read the distortion while the tone was still building
       up, at 0.5 to 1.1 Vpp instead of 1.6 Vpp.
     - The window starts at 14 us, where the ideal output is within 6% of
       its steady swing; the bench prints ``window_vpp``, the swing of the
       window itself, beside the steady ``out_vpp``.

5. Review of the first landing
==============================

The findings below were made on the whole filter of the first landing, its
CI waveforms and the revised plan. Each row gives the fix and the test or run
that covers it. Figures marked "by hand" come from ``signoff sim`` runs of one
bench at one corner on the schematic; the others come from the CI rehearsal
of commit fcb6deb named in the README, with INT1 extracted from its layout.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - R1
     - The order-5 ARX fit was poorly determined at mismatch samples (orders 5
       and 6 of one record 0.1% and 0.2 dB apart).
     - The record holds 72 samples from 5.5 us, and the fit has the
       filter's own structure: its two pole pairs, started from the design,
       one slow real mode and a constant. A check fit with one numerator tap
       and a ramp more is the second estimate (section 10, C2).
     - ``tests/test_measure.py::test_fit_holds_centre_with_slow_mode``,
       ``tests/test_post.py::test_response_with_slow_mode_is_well_determined``
       and ``test_response_spread_shows_unmodelled_modes``; project rows
       fit_f0_spread (0.1%) and fit_gain_spread (0.05 dB) at every corner.
   * - R2
     - The trim bench removed the free response with the designed
       denominator, which reads a moved filter 0.04 to 0.08 dB off.
     - First the denominator was fitted from the trim record, which proved
       ill conditioned on transistor records (section 10, C3). The trim
       reading now fits the tone, the free modes at the designed poles and a
       quadratic drift from 6.0 us to 14 us. The THD reading keeps the
       fitted denominator with its second and third harmonics.
     - ``tests/test_trim.py``: codes 0 to 31 within 0.01 dB, every pole
       0.3 to 0.5 kHz off within 0.03 dB, a transistor record within
       0.02 dB of its 30 us reading. ``test_tone_gain_of_moved_filter``
       (centre 1% low, radii moved, 0.01 dB) is a listed miss: it reads
       0.21 dB off. ``tests/test_measure.py::test_thd_with_fitted_poles``.
   * - R3
     - A bias node stopped the step bench with "timestep too small".
     - Bias nodes held within the rails.
     - Project row bias_rail (startup.rail_mv at most 150 mV, every corner).
       By hand: at most 18.6 mV over the corners and crossings.
   * - R4
     - The folded OTA drew 2.3 times its tail and had a noise factor of 1.7.
     - Gain-boosted telescopic cascode with summing nodes at vcmi
       (``circuits/ota.spice``); one OTA draws 1.10 times its tail.
     - Rows power and dr; stability figure idd_ratio (1.101 to 1.106, by
       hand at the corners and crossings).
   * - R5
     - Tail currents came from a settling estimate.
     - Tails set from the integrator step bench at ss_cold and a crossing
       (``TAIL_CURRENT`` in ``parlad/netlist.py``).
     - Rows step_error and step_slew at ss_cold; the crossing by hand
       (section 7).
   * - R6
     - Whole-filter transients of 700 to 1150 s of CPU and a CI of 41 to 47
       minutes.
     - Fewer devices a telescopic OTA.
     - ``cpu_s`` of every whole-filter bench and the CI wall time (README).
   * - R7
     - The response and THD decks set vdd = 3.3 V after the corner's
       header, so the slow and fast corners ran at 3.3 V.
     - ``parlad/filterbench.py`` strips vdd and vddd from the bench's
       parameters and stops when its deck would not set the corner's supply;
       the readings fail when p1e's high level is more than 2% from the
       supply.
     - ``tests/test_filterbench.py::test_deck_keeps_the_corner_supply`` (a
       3.0 V header), ``tests/test_post.py::test_response_at_3v3_fails_at_a_3v0_corner``,
       ``test_thd_at_3v3_fails_at_a_3v0_corner`` and
       ``tests/test_trim.py::test_tone_gain_at_wrong_supply_fails``. Every
       figure at ss_cold, ss_hot and ff_hot in the README comes from runs
       after this fix.
   * - R8
     - The stability deck seeded margins with 360 degrees, hid failed
       measures and used an ideal 10 uA bias.
     - Margins seeded at -999, no crossing or a margin of 180 degrees or
       more prints no figure and fails the bench; each OTA is biased from
       the bias block at the corner; DC gain read at vod = 0 and +-0.8 V.
     - Project rows dc_gain, dc_gain_swing, pair_saturation and
       tail_headroom at every corner.
   * - R9
     - The start-up rows held only a 1 uA floor.
     - Bounding rows, an injection row, ramp and 90% times printed.
     - Project rows iref_band_1us, iref_band_1ms (5 to 16 uA; 7.23 to
       12.93 uA by hand over the corners and crossings) and start_inject
       (10 nA); the planted fault ``startup_no_pulldown``, which removes the
       start-up pull-down and must fail startup_1ms.
   * - R10
     - The unit tests missed the picks and sums that the benches use.
     - Tests on ``measure.worst`` in every order, the kT/C and OTA sums of
       ``parlad/noise.py``, ``sizing.cap_value`` and ``trim.tone_gain_db``;
       unused measurement code removed.
     - ``tests/test_measure.py::test_worst_margin_and_slewing_in_any_order``,
       ``tests/test_noise.py`` and ``tests/test_trim.py``.
   * - R11
     - Common modes were read against VCM itself, and the step bench used an
       ideal copy of VCM.
     - Outputs read against VDD/2 and summing nodes against vcmi; the ideal
       copy removed. The shift was real (section 8, B3), so VCM is now
       buffered by class-AB followers held to the divider by an error
       amplifier (section 10, C4).
     - Project rows vcm_shift (5 mV) and vcm_ripple (10 mV, read late in
       each phase), start_cm_out and start_cm_in.
   * - R12
     - Bottom plates on the summing-node side would add about 48 fF there.
     - Every capacitor lists its top plate first, on the summing side, and
       the layout script draws the bottom plates (Metal5) on the driven
       nets.
     - Extraction of the drawn capacitor arrays by hand (section 9).

6. Review of the revised OTA plan
=================================

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - P1
     - Benches returned the summing nodes to vcm, biasing the pair as it
       never is.
     - A vcmi pin on every integrator and the filter; the stability and
       noise decks return each summing node to vcmi through 1 Gohm; the step
       bench runs the whole integrator, whose right plates idle on vcmi.
     - Project rows pair_saturation (least VDS - VDSAT of the pair; 172 to
       250 mV by hand over the corners and crossings) and tail_headroom
       (346 to 524 mV).
   * - P2
     - A pair-drain rule from VTH left the pair in triode at ff_hot.
     - vrn is the replica tail level plus 140 k times 2.5 uA, from the same
       replica that makes vcmi.
     - pair_saturation at ff_hot (250 mV by hand).
   * - P3
     - The old vbias replica would set the output common mode 174 to 362 mV
       high.
     - vbias from a copy of the new top source at 2 uA/um with its drain
       held at vrp.
     - start_cm_out at every corner; the clocked bench
       ``benches/ota_tran.sp`` by hand: output common mode within 6.5 mV of
       vcm at the four corners.
   * - P4
     - From rest 50 to 130 pC pass into vcmi.
     - vcmi is driven by class-AB followers (100 uA moves it by 157 to
       277 mV, by hand), its decoupling preset from the rails.
     - Project rows start_cm_in_record, thd_cm_in_start and
       trim_cm_in_start (summing nodes against vcmi at the first sample of
       each record).
   * - P5
     - The clock figure came from a 2 pF bench load.
     - The clock bench is loaded with 0.9 pF a line.
     - The clock rows at every corner; ``idd_ua`` 139 uA at tt by hand.

7. Crossings
============

Each block's shortest bench was run once outside CI at the crossings that
the ranges allow, with ``python3 -m parlad.crossings BENCH`` (schematic, the
header built as signoff builds a corner's). The crossings are ss at -40 C
and 3.0 V with bcs passives (ss_cold_bcs), ff at 85 C and 3.0 V with wcs
passives (ff_hot_wcs), ff at -40 C and 3.0 V with wcs passives (ff_cold_wcs)
and ff at -40 C and 3.6 V with bcs passives (ff_cold_bcs). Every row below
met its limit, so none was added.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Figure
     - ss_cold_bcs
     - ff_hot_wcs
     - ff_cold_wcs
     - ff_cold_bcs
   * - clock gap, lead, window (ns)
     - 4.33, 2.49, 117.5
     - 4.63, 3.41, 116.3
     - 3.66, 3.04, 117.8
     - 2.79, 2.16, 119.6
   * - clock rail excursion (mV)
     - 92.0
     - 80.0
     - 83.2
     - 111.2
   * - trim span low, high, step (dB)
     - -2.89, 2.29, 0.226
     - -2.89, 2.29, 0.226
     - -2.89, 2.29, 0.226
     - -2.89, 2.29, 0.225
   * - least phase margins dm, cm, boost (deg)
     - 82.9, 85.3, 76.3
     - 84.1, 85.1, 78.3
     - 83.7, 85.1, 77.7
     - 82.7, 85.8, 75.8
   * - DC gain at 0 and +-0.8 V (dB)
     - 106.2, 105.7
     - 103.0, 101.1
     - 107.6, 107.4
     - 107.3, 106.4
   * - pair VDS - VDSAT, tail (mV)
     - 216, 397
     - 221, 470
     - 172, 346
     - 192, 389
   * - reference after 1 us and 1 ms ramps (uA)
     - 10.28
     - 9.58
     - 7.23
     - 9.81
   * - bias rail excursion (mV)
     - 0.4
     - 13.5
     - 2.5
     - 0.4

The trim-array runs at the crossings were made before the capacitors were
scaled up (LSB 5.07 fF); the spans are ratios of the array and do not depend
on the LSB. The stability and start-up figures were run by hand on the OTA
and bias block of this revision. The integrator step bench at ff_cold_wcs is
in section 8.

8. Found while building the revision
====================================

Each fault below has a note in ``doc/failures/`` with its cause and fix.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - Id
     - Fault
     - Fix and the run that shows it
   * - B3
     - VCM, a diode divider of about 120 k, was pumped by the left plates
       from rest: 2.66 V at ss_cold in the step bench, where INT5 read
       7077 ppm, and 85 mV low in the whole filter at tt.
     - Class-AB followers copy the divider to VCM. The step bench at
       ss_cold then read at most 157 ppm (``signoff sim ... intstep``,
       by hand). The followers' own offset then left VCM 7.7 mV high at tt,
       which section 10 (C4) removes.
   * - B4
     - The summing nodes took about 4 us from rest to come within 100 mV of
       vcmi (INT2 247 mV off at 3.0 us at tt), so the response and trim
       records began with the input pair near triode.
     - Records start at 4.5 us and the response record was lengthened to
       18.8 us to keep its 56 samples; the summing nodes read 97.6 mV at
       4.5 us at tt (response bench by hand). Moved again in section 10
       (C5).
   * - B5
     - The order-7 check fit of the response record disagrees with the
       order-6 fit on transistor records: 0.35% and 0.14 dB at tt, 0.008%
       and 0.011 dB at ss_cold.
     - Fixed in section 10 (C2).
   * - B6
     - The first cut of the INT1 layout put about 1.5 pF of wiring on each
       summing node (tracks side by side over 240 um).
     - Arrays dealt column by column with each half on its own side: sump
       313 fF and sumn 344 fF in the extraction of the whole INT1, of which
       about 0.7 fF a 50 fF unit is the unit cell's own fringe
       (``layout-int1-*.md``).

9. Drawn INT1
=============

``layout/int1.py`` draws INT1 with the kit's PCells, made one at a time, and
its own wiring: the main capacitors as 50 fF unit cells in one
common-centroid array for both halves with a ring of dummies, the trim
arrays in their own group, bottom plates on the driven nets (R12), the
switches, trim switches, CMFB and OTA in rows beside the arrays, and the
clock lines around the arrays. ``parlad/netlist.py`` types the INT1
schematic out flat with numeric sizes and one instance a unit, because LVS
carries no subcircuit parameters. The configuration ``signoff/int1.toml``
(kind analog) holds the step bench of INT1 alone on the extraction, and its
planted fault removes the Via3 landings of the OTA's tracks, which LVS must
catch. In the hand runs that led to this revision, the whole INT1 passed
DRC with both kit decks, LVS with 1082 devices and 30 ports, and gave
7597 fF of wiring; ``layout/rules.py`` read LU.b at 14.3 um (limit 20 um)
and the least wide-metal margin at 0.16 um (Metal5). Not done: the output
transistors XM5 and XM6 sit in separate wells and are not interdigitated,
the summing-node runs are about 240 um long, and the two halves of the OTA
are not mirrored.

10. Closing the corners
=======================

The faults below were found on the CI rehearsal of commit fcb6deb and its
records. Figures marked "by hand" come from ``signoff sim`` runs of one bench
at one corner with INT1 extracted, on the circuits and benches of commit
426124c unless stated. The CI rehearsal of that commit met every row that
these findings touch, with the figures given in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - C1
     - Every whole-filter transient at ff_hot stopped at its first time point
       (2.5 ps) after more than 800 Newton iterations. The supplies stepped
       from zero at time zero, and the stop came back at 85 C with VDD of
       3.45 V or more.
     - The supplies and the input common mode of the harness rise in 20 ns,
       ahead of the first clock edge (``ff-hot-timestep.md``).
     - Every row of the response and THD benches at ff_hot. In the CI
       rehearsal of 426124c: f0 200.17 kHz, passband +0.28 dB, THD
       -91.2 dB over 1.70 Vpp.
   * - C2
     - The response fit of 56 samples could not tell the two band-edge pole
       pairs apart (their beat takes 113 samples): orders 6 and 7 landed
       0.17 to 0.31% and up to 0.31 dB apart, and the tt figures were 0.22%
       high in f0.
     - Fit with the filter's own structure over 72 samples
       (``filter-fits-and-supply.md``), the response deck run to 23.6 us.
     - Project rows fit_f0_spread and fit_gain_spread. By hand: 0.0010%
       and 0.0005 dB at tt, 0.0004% and 0.0003 dB at ss_hot, 0.005% and
       0.004 dB at ff_hot.
   * - C3
     - The trim reading fitted a fifth-order denominator to 30 samples from
       4.5 us, where the free response is still 60% of the tone. It read
       +1.21 dB on tt_sample_3, whose true gain is +0.24 dB, and picked
       code 8.
     - Free modes at the designed poles, tone and drift fitted together
       from 6.0 us to 14 us (``trim-regression.md``). Code 14 is now picked
       at every tt sample, because the extracted filter reads +0.24 dB at
       code 15.
     - Rows gain_trimmed and gain_trimmed_mc. By hand, first sample at
       5.0 us and without the trtol of C6: +0.073 to +0.081 dB at tt and
       its samples, +0.048 dB at ss_hot.
   * - C4
     - The class-AB followers of VCM ran with about 1.6 V across their
       output devices and only a VGS across their replicas, which put VCM
       5.8 to 11.8 mV above the divider.
     - An error amplifier of 2.5 uA drives the replicas' common node until
       VCM equals the divider (``vcm-shift.md``). A 20 uA load step on VCM
       recovers within 1 mV in 1 to 2 us with no overshoot (scratch deck of
       the bias block alone).
     - Project row vcm_shift. By hand: -0.32 mV at tt, 0.17 mV at ss_hot,
       0.08 mV at ff_hot. The amplifier's loop has no row of its own. On
       the three mismatch samples of the CI rehearsal of 426124c, where the
       row is not judged, VCM read -6.6, -3.7 and -10.9 mV: the amplifier's
       offset is not yet sized down (``vcm-shift.md``).
   * - C5
     - With the supplies rising in 20 ns, the summing nodes at ss_hot read
       150 mV off vcmi at 4.5 us.
     - The response record starts at 5.5 us and the trim reading at 6.0 us
       (``summing-node-start.md``).
     - Project rows start_cm_in_record and trim_cm_in_start. By hand:
       30.1 mV at tt, 82.9 mV at ss_hot and 27.7 mV at ff_hot at 5.5 us;
       73.8 mV at ss_hot at 6.0 us in a short hold deck of the trim bench.
   * - C6
     - The longer response record and a hold run at every corner would take
       the CI run well past 60 minutes.
     - The first attempt of every whole-filter transient doubles the
       truncation-error tolerance (trtol 14). On a 25 us record at tt no
       sample moved by more than 0.1 mV, f0 moved by 0.004% and the
       passband by 0.002 dB; on the THD record at tt the THD moved from
       -83.55 to -83.61 dB.
     - The CPU time of every whole-filter bench (cpu_s). The retries keep
       the default tolerance. In the CI rehearsal of 426124c three of the
       seven THD runs and one trim run stopped in the first attempt (at
       2.3, 12.5, 18.8 and 4.3 us) and ran again, and the CI run took
       4458 s. Not fixed: the THD bench should start at the default
       tolerance.
   * - C7
     - The new nodes of the VCM path were outside the start-up bench's rail
       check.
     - They are saved and checked with the other inner nodes.
     - Project row bias_rail. By hand: 16.4 mV at tt, 17.8 mV at ff_hot.

11. Model, register and run time
================================

The findings below came up while the real-number model, the trim-code
register and its flow were added, and while the run time of the whole-filter
benches was measured. Figures marked "by hand" come from ``signoff sim`` runs
of one bench at one corner on the circuits of commit f2ffc0c or from the
scratch runs named in the failure notes.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - M1
     - With INT1 extracted the untrimmed gain read +0.21 to +0.28 dB at
       code 15, so every trim moved the code and needed a hold run. The
       schematic INT1 read +0.009 dB at tt, and the extraction without its
       wiring capacitors read +0.009 dB too: 16.6 fF of wiring beside each
       input branch was the cause.
     - The input branch is drawn 10.3 fF short of its design value
       (``extracted-gain-and-fingers.md``), which is the net effect of the
       extracted wiring on the gain.
     - Rows main_typ, main, gain_trimmed and gain_trimmed_mc. In the CI
       rehearsal of d2ba1e2: untrimmed -0.025 to +0.054 dB over the
       corners, code 15 kept at every corner and sample, trimmed -0.025 to
       +0.060 dB.
   * - M2
     - Magic writes every finger as a device, 346 transistors in INT1
       against 238 in its schematic, and each whole-filter transient took
       about 40% more CPU with the extraction (1010 s against 710 s at tt).
     - ``layout/merge_fingers.py`` merges parallel fingers into one device
       with summed width, junction areas and perimeters; both
       configurations simulate that netlist through the cell's
       ``extracted`` key.
     - signoff's pex check on int1, and the cpu_s of every whole-filter
       bench. By hand: 690 to 700 s for the response at tt, figures within
       0.005 dB and 0.01 kHz of the unmerged extraction. The CI rehearsal of
       d2ba1e2 took 2704 s, against 4458 s for 426124c.
   * - M3
     - Whole-filter runs stop with "timestep too small" in one run of four
       to six, named at the clock pin or a code pin, 6 to 13 ns after a
       clock edge. In the CI rehearsal of f2ffc0c six stops named clk and one
       code4, and in that of d2ba1e2 five named clk.
     - Not found. Each code pin now carries 100 fF for its wire from the
       register, which did not stop them. A stopped run is repeated with a
       changed pivot threshold and completes.
     - The retries printed by every whole-filter bench.
   * - M4
     - Looser solver tolerances in the first attempt cut a fifth of the
       Newton iterations and moved the trim and response figures by less
       than 0.005 dB, but trtol 20 left a phase edge of the THD record at
       ss_hot 0.28 ns off the 4 MHz grid, and vntol 10 uV with abstol
       0.1 nA read THD -67.3 dB on tt_sample_3 in the CI rehearsal of
       f2ffc0c, where trtol 14 alone reads -85.4 dB.
     - The first attempt is back at trtol 14 alone
       (``thd-solver-tolerance.md``).
     - Rows thd and thd_mc, and the edge check of every whole-filter bench.
   * - M5
     - The trim takes up a gain error, and no slip of one unit in any
       capacitor count moves f0 out of 196 to 204 kHz (at most 0.51%, INT4's
       delayed branch), so such a slip fails no row of the model.
     - The planted circuit fault is a transposed count, 94 units for 49 in
       INT4 (``model-one-unit-slip.md``), which moves the model to about
       238 kHz.
     - Fault model_int4_transposed_count, which row model_trim must catch.
   * - M6
     - The model is linear apart from a soft limit at each OTA's output
       swing, so its long records show only where the swing runs out, not
       the transistors' own distortion.
     - Distortion stays a transistor row (thd, thd_mc); the long records
       on the model are kept as make targets for headroom only.
     - ``make model-thd``: THD at the numerical floor (-194 dB) up to
       2.4 Vpp at ss_cold, swing limit reached near 2.67 Vpp.
   * - M7
     - Icarus 13 will not pass a parameter to a ``parameter string``, so
       the model's parameter file could not be named by the testbench.
     - The testbench names it through the macro ``MODEL_PARAMS``
       (``logic-model-parameter.md``).
     - Row logic_bench.
   * - M8
     - A register whose output resets to 16, the middle of the range, would
       put every untrimmed part 0.16 dB off the code that the filter is
       scaled for.
     - The logic testbench checks code 15 after reset and every loaded
       code.
     - Fault logic_reset_code, which row logic_bench must catch; row
       logic_reset for unknown outputs.

12. Honest figures and the cost of a transient
==============================================

The findings T1 to T12 and W5 of the design review's newest section, taken
with the first step of plan section 8. Figures marked "by hand" come from
``signoff sim`` runs of one bench at one corner on commits b08a250 to
f0f711c, or from the scratch runs named in the failure notes; the others
from the CI rehearsal of commit 5fe3a66.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - T1
     - The trim reading fitted the free modes at the designed poles: on the
       ideal filter with the centre moved by -2% and +2% it read 0.21 dB
       low and 0.13 dB high, one code off.
     - The reading fits both band-edge pole pairs, started from the
       setting's design poles, and fails when a pair lands more than 5% in
       frequency or 0.01 in radius from its start. Freed poles need a record
       to 22 us (64 samples from 6.0 us), against 14 us before (failure note
       "Trim reading with free poles, and a pick that fell short",
       section 1).
     - Tests test_tone_gain_with_centre_moved and ..._and_noise (-2% and
       +2%, within 0.02 dB, right code), test_tone_gain_of_wide_setting
       and test_wide_record_read_at_narrow_poles_fails. R2 stays a listed
       miss on its 14 us record.
   * - T2
     - The pick took the gain to follow 38 + code, while the drawn input
       branch carries 10.3 fF of wiring (1.47 units): +1.912 dB picked code
       5 where 4 is right.
     - The pick uses the effective C0, 38 units plus the wiring over the
       unit.
     - Tests test_pick_with_wiring (+1.912 dB gives code 4),
       test_effective_c0_holds_the_wiring and test_pick_catches_doubled_c0.
   * - T3
     - The trim on transistors never left code 15, so the procedure was
       never shown moving a real filter.
     - A shifted case in the trim bench at tt, beside its own pick: ten
       trim-array units added beside each input branch of INT1 in a copy of
       the cells (a stimulus of the bench, not a product switch). The first pick under-corrects a capacitance beside
       the branch, so the procedure reads the codes of both causes side by
       side and picks again (failure note "Trim reading with free poles, and
       a pick that fell short", section 2).
     - Rows trim_shift_pick, trim_shift_code and trim_shift_gain at tt.
       By hand (b08a250's procedure): pick +1.453 dB, codes 7 and 5 read,
       code 5 held at -0.063 dB, two rounds, three transients.
       In the CI rehearsal: +1.453 dB, code 5 (10 codes down), -0.063 dB
       held; one of its three transients stopped once.
   * - T4
     - The model ran a transistor mismatch sample without the kit's
       capacitor draw of that sample.
     - The model reads every cap_cmim's drawn value from a run of the
       response deck's own netlist on the sample's header (failure note
       "The kit's capacitor draw could not be read from a deck of its
       own").
     - Row model_f0_mc at the three samples; tests test_draw_run_reads_the_kits_own_draw
       and test_drawn_values_reach_their_branch. In the CI rehearsal: 0.0008 to 0.0057%.
   * - T5
     - The model's capacitor reader dropped a cap_cmim line written l= before
       w= or with m=, without an error.
     - Any parameter order is read; a line not wholly read, or one with m=,
       fails.
     - Tests test_cap_line_any_order, test_reordered_line_reads_the_same_count,
       test_multiplied_line_fails and test_cap_line_not_read_whole_fails.
   * - T6
     - The noise estimate added one OTA sample's charges on several
       capacitors as independent powers and gave the damping capacitor's
       charge the wrong share and sign.
     - One correlated injection per OTA and phase (island charge with signs
       and delays) through the z-domain model, the mean of its squared
       response over 0 to fs/2.
     - Tests test_island_charge_known_answer,
       test_two_integrators_known_answer and
       test_two_integrators_catch_swapped_sign_and_factor_two; rows dr and
       dr_stretch rerun. In the CI rehearsal dr reads 69.34 to 69.90 dB
       (least at ff_hot, 85 C), and dr_stretch stays unmet (at least 72 dB).
   * - T7
     - The clock gap was read on p1 and p2 only, while the complement lines
       go through one inverter more.
     - The clkgen bench loads each of the eight lines with its own gate area
       and wire and reads the gap over true, complement and early lines.
     - Row clock_gap over all eight lines, 16 gaps a corner. In the CI
       rehearsal: 3.963 ns at tt, 3.33 ns (ff_hot) to 5.95 ns over the
       corners.
   * - T8
     - The start-up rows judged the reference current alone; a vcm latched
       at a rail after the 1 ms ramp passed.
     - Band rows on vcm - VDD/2 and on vcmi after both ramps, and the phase
       margin of the VCM loop.
     - Rows vcm_start_1us, vcm_start_1ms, vcmi_start_1us, vcmi_start_1ms and
       vcm_loop_pm at every corner. In the CI rehearsal: at tt -0.29 mV,
       1.178 V and 83.9 deg; over the corners vcm -0.64 to +0.31 mV, vcmi
       1.178 to 1.276 V, VCM loop 83.6 to 84.1 deg.
   * - T9
     - The stability decks tied ideal sampling capacitors to the summing
       node, without the switches' R_on and the wire estimates.
     - Each OTA sits in its integrator's own network in each phase,
       transmission gates held on or off as in that phase and wire
       estimates added, read from the integrator netlist; the swing runs
       must reach +-0.8 V.
     - Rows pm_dm, pm_cm, pm_boost rerun. By hand at tt: 84.11, 85.43,
       77.44 deg. In the CI rehearsal: least 83.73, 84.99 and 76.34 deg over the
       corners.
   * - T10
     - The flow's DRC report reader counted only lines that start with
       'violation type:'.
     - Leading space is allowed, and any line that is neither a violation
       nor its continuation fails.
     - Tests test_violations_indented_report, test_violations_garbled_report
       and test_violations_broken_entries on reports in ``tests/cases``.
   * - T11
     - The ss_cold response record held one sample about 12 uV off the fit,
       at 16.65 us.
     - Found by recording every node from 16.4 to 17.4 us: nothing happens
       in the circuit; each sample was read 0.5 ns before p1e's crossing,
       where p1e has started to fall at 3.0 V, and took a share of its
       feedthrough that depended on where the solver placed its points.
       Every record is now read 1.5 ns ahead (failure note "Disturbance in
       the ss_cold response record").
     - fit_residual_peak_uv printed at every corner. Read again from the
       same ss_cold record by hand: 11.97 uV to 0.157 uV, fit spreads
       0.0106% and 0.0101 dB to 0.0024% and 0.0024 dB. In the CI rehearsal: 0.16 to 0.49 uV
       over the corners, 0.84 to 0.98 uV on the mismatch samples.
   * - T12
     - A whole-filter transient took 550 to 970 s of CPU, one in four to six
       stopped with "timestep too small" at a clock edge, and CI could not
       take a second setting or more drawn integrators.
     - Measured first (failure note "Cost of a whole-filter transient and
       the stop at a clock edge"): 358 timepoints a clock period, 27%
       rejected, 84% of the time in device evaluation, five bursts of steps
       after each clock edge. The stop is a Newton solve that fails once and
       is not recovered, since the kit's OSDI devices start the next, shorter
       step from the failed iterate. Five attempts at a cheaper transient
       failed (larger step, looser truncation, lighter clock buffers, a clock
       without breakpoints, trapezoidal integration); static blocks (12% of
       the transistors) and shorter records were weighed and left, since the
       bias block carries the kickback that two rows judge and the response
       fit needs its 72 samples. The trim bench runs its independent
       transients side by side.
     - Not met. In the CI rehearsal of 5fe3a66: 27 whole-filter transients,
       21,508 s of CPU, six stops (the THD at ss_cold twice, the trim at
       ss_cold and on tt samples 2 and 3, the shifted case once), CI
       4064 s with ``make speed`` beside its last 17 minutes. The shifted
       case then ran as a bench of its own, which sign-off starts after
       every bench of a locked row; it now runs in the trim bench at tt. The
       CI rehearsals of b82036b and bf605c7 printed the same figures and
       stops and took 3088 s and 3352 s (22,585 s and 24,629 s of CPU in
       their whole-filter transients) against 45 minutes. Open rows speed:cpu_ratio, speed:stops and
       speed:ci_wall_time.
   * - W5
     - The 0.6 CPU gate compared only the tt response run.
     - ``make speed`` runs the tt response, the THD at tt, ss_hot and
       ss_cold and the trim reading of 728a0a9 and of this commit side by
       side in one batch, and prints each cpu_s, the ratio and every
       figure against its precision.
     - ``make speed`` on commit 91bb3d6 against 728a0a9 in one batch on the
       rehearsal machine: response at tt 850 against 853 s (1.003), THD at
       tt 1.002, ss_hot 0.988 and ss_cold 1.000 (two stops in both commits,
       at the same points), trim reading 1.442 (record from 14 to 22 us);
       1.048 in all. Every figure within its precision; the largest move is
       0.06 of it, the trim reading at tt (+0.0097 dB read at the designed
       poles over 14 us, +0.0091 dB with free poles over 22 us).
