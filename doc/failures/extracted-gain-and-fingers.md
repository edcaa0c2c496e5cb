# Extracted INT1 raised the gain and cost a third more CPU

## 1 Gain

With INT1 extracted, the untrimmed centre-band gain read +0.21 to +0.28 dB
at code 15 over the corners (CI rehearsal of commit 426124c), so the trim
picked code 14 (code 13 at ff_hot) and every pick was followed by a hold run.
By hand, on the circuits of commit 1be2dd2, the response bench at tt gave
+0.009 dB with the schematic INT1 (`signoff sim ... response --corner tt
--schematic`), against +0.237 dB with the extraction in the CI rehearsal of
426124c. With every wiring capacitor of the extraction removed (devices kept
as extracted, the bench run by hand on the cell netlist of that CI run) it
gave +0.009 dB again, so the wiring was the
cause and not the extracted devices.

Magic's extraction puts about 11.5 fF between the left- and right-plate
nets of each input branch and about 5 fF between the plates of the bits
that are on and the left-plate net, 16.6 fF beside a branch of 381 fF. On
its own that would add 0.37 dB. The 133 fF beside the integrating capacitor
and 7.5 fF beside the damping branch take part of it back, and the net was
+0.23 dB. A first fix drew the branch 16.6 fF short and read -0.148 dB at tt
(by hand).

The input branch is now drawn 10.3 fF short of its design value
(`INPUT_WIRING` in parlad/design.py, trim LSB 7.00 fF, unit cell 2.11 um).
The response bench at tt then read +0.008 dB at code 15 with INT1 extracted
(by hand), and the CI rehearsal of commit d2ba1e2 read -0.025 to +0.054 dB
over the corners, with code 15 kept at every corner and sample.

## 2 CPU

Magic writes every finger of a multi-finger transistor as a device of its
own: 346 transistors in the extracted INT1 against 238 in its schematic.
The response transient at tt took 1010 s with the extraction (CI rehearsal of
426124c) against 710 s with the schematic (by hand), at about the same number of time points (25022 and
24292 accepted), because each Newton iteration evaluated a quarter more
devices (5.7 ms against 4.6 ms of load time an iteration).

layout/merge_fingers.py now writes Magic's extraction back with one device
for each set of parallel fingers (summed width, junction areas and
perimeters, ng the finger count) and every wiring capacitor unchanged, 235
transistors in all. Both configurations simulate that netlist through the
`extracted` key of the cell. By hand, the response transient at tt then took
690 to 700 s (4.2 ms an iteration) and gave the same figures within 0.005 dB and
0.01 kHz as the unmerged extraction of the same layout. signoff's pex check
passes on it, and the step bench of INT1 alone read at most 218 ppm over the
corners in the CI rehearsal of d2ba1e2 (225 ppm in that of 426124c).
