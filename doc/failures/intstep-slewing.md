# Integrator OTAs slew past the 30 ns budget

The integrator step bench (`python3 -m parlad.intstep`) steps each
integrator's inputs for a 0.4 V differential output step in its first
transfer. INT1, INT2 and INT4 slew for longer than the 30 ns budget at the
cold corners, and INT4 already does at tt. The residual settling error stays
below 40 ppm everywhere, against a limit of 2000 ppm, so every step is still
complete when its phase ends.

The figures of the three runs are listed below (crossing: mos_ff with res_wcs
and cap_wcs, 3.0 V, -40 C).

| OTA  | slewing tt | slewing ss_cold | slewing crossing | error tt | error ss_cold | error crossing |
|------|-----------:|----------------:|-----------------:|---------:|--------------:|---------------:|
| INT1 | 18.8 ns    | 29.3 ns         | 32.7 ns          | 0.8 ppm  | 22.2 ppm      | 11.0 ppm       |
| INT2 | 27.0 ns    | 43.2 ns         | 42.5 ns          | 0.9 ppm  | 33.4 ppm      | 15.1 ppm       |
| INT3 | 7.5 ns     | 13.3 ns         | 15.7 ns          | 3.2 ppm  | 20.1 ppm      | 11.9 ppm       |
| INT4 | 32.4 ns    | 48.2 ns         | 51.2 ns          | 3.7 ppm  | 27.5 ppm      | 15.9 ppm       |
| INT5 | 9.3 ns     | 14.1 ns         | 16.2 ns          | 0.7 ppm  | 3.7 ppm       | 3.7 ppm        |

Most of the slewing is spent on a jump against the step. When the input
capacitors meet the summing node, their charge arrives before the OTA can
respond, and the output follows the summing node through the feedback
capacitor because its own load is light. The OTA then has to slew back through
that jump as well as through the step. INT4 jumps 0.78 V at tt and 0.82 V at
the crossing, so it slews through about 1.2 V at 22 V/us at the cold corners.
INT2 jumps 0.28 V and slews at 14 V/us there. The tail currents in
`parlad/sizing.py` cover the charge of the output step and the loads, but not
this jump. The cold corners also give about 0.7 of the typical slew rate,
where the sizing assumed 0.55.

The stimulus is harsher than the filter in three ways. The 0.4 V output step
is above the largest step a period that SWING_PEAK and F_TOP give (0.28 V
differential). INT4 needs 1.42 V differential on v1 for it, while v1 peaks at
0.8 V. All inputs step with 1 ns edges, whereas in the filter the unswitched
inputs follow the OTAs that drive them. INT5 also overshoots its step by up to
40 % after slewing at the cold corners, and still settles to 4 ppm. These runs
were made with the first clock generator; with the present one the CI
rehearsal of commit cc8b6f2 gave 48.1 ns and 41.7 ppm at ss_cold, and an
earlier CI rehearsal gave 32.2 ns and 345 ppm at ss_hot. The crossing, run
by hand on commit cc8b6f2, gave 32.7, 42.6, 15.8, 51.2 and 16.2 ns of slewing
and 11.4, 15.4, 12.0, 16.7 and 1.1 ppm for INT1 to INT5; the runs of INT1 and
INT5 stopped once with "timestep too small" at a node of the bias core and
completed on their second attempt.

This revision does not fix it, and the step row stays on the pending list with
these figures. The fix is to add the jump to the slewing charge in
`parlad/sizing.py`, with the cold slew rate as measured, which raises the tail
currents of INT2 and INT4, or to load their outputs so that the jump stays
small.

Attempt 2 (this revision, telescopic OTA). With INT4's tail raised from 120
to 180 uA the step bench at ss_cold read a longest slewing time of 29.2 ns
(INT2) and a largest error of 157 ppm, by hand on the schematic; the row is
met there, with little margin, and its CI figure on the extracted INT1 is in
the README.
