# Power and dynamic range missed with the folded-cascode OTAs

Attempt 1 (first cut, this revision). The five OTAs are gain-boosted folded
cascodes whose tail currents `parlad/sizing.py` sets from each integrator's
loads and slewing charge (170, 190, 190, 70 and 260 uA, 880 uA in all). The
filter draws 7.3 mW at tt against 6 mW, and the dynamic range estimate is
67.0 dB at 85 C against 68 dB (kT/C 167 uV, OTA 191 uV, 120 pF).

Cause. A folded cascode draws its tail current twice from the supply: the
PMOS sources above the fold carry the tail current on each side so that the
cascodes stay on while the pair slews. With the boosters and the bias
branches each OTA draws about 2.3 times its tail, 2.0 mA in all, and the
clock generator draws another 0.26 mA into the switch gates. The same
PMOS sources and the NMOS sources below the cascodes add their noise to the
pair's: with gm/ID of 23 in the pair, 3.4 in the PMOS sources and 9.3 in the
NMOS sources, the noise factor is about 1.7. This topology does not meet
the plan's budget of 1.35 mA for the OTAs and 90 uV of OTA noise.

The three figures pull against each other within this topology. Scaling
every capacitor up by 1.26 would buy the missing 1 dB of dynamic range, and
would raise the tail currents by the same factor; lowering the PMOS sources
below the tail current lowers the slewing current by as much as it saves.
The slewing row (see intstep-slewing.md) already asks for more current.

Next attempt: an OTA that does not fold, a gain-boosted telescopic cascode,
draws its tail current once and drops the folding sources from the noise. It
needs the output common mode set apart from the summing node's, because the
NMOS cascode stack leaves too little room below 1.65 V at 3.0 V supply.

Attempt 2 (this revision). Every OTA is a gain-boosted telescopic cascode
whose summing nodes sit at their own common mode vcmi (about 1.18 V at tt),
with the right plates idling on vcmi and the left plates on vcm. One OTA
draws 1.10 times its tail. With the capacitors scaled to 155 pF for the
noise budget and tails of 220, 250, 250, 180 and 340 uA, the response bench
at tt read 5.13 mW, and the noise bench at 85 C read 69.0 dB at tt and
68.8 dB at ff_hot (OTA 139 uV, kT/C 144 uV), both by hand. Both rows are met;
the CI figures are in the README.
