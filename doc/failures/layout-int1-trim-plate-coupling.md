# INT1 third cut: trim plates coupled to their driven plates

## 1 Design

The third cut of layout/int1.py draws the switches and inverters of every trim array (one cell for each bit, ten at the west end of each switch row) and the CMFB of INT1 (four transmission gates and Cs and Cr at the east end of each row, P side south and N side north). The code pins code0 to code4 run under both rows beside the clock lines and leave on the west bundle. Every bit plate of a trim array joins its switches through its own drop track in the array channel and a Metal3 bus in the bus field.

The figures below come from `signoff run CONFIG --only drc,lvs,pex -v` on a scratch analog configuration that matches int1.gds against circuits/int1.spice written with INT1 drawn and the OTA left out. Each figure is the sum of Magic's coupling capacitors between the bit plate and the driven plate of its own array (l2p for XT2P, and so on).

## 2 Failure

With the drops placed next to the bottom-plate track at the 0.6 um track pitch, the first extraction gave the couplings listed in the table below. A bit plate is switched to the summing side when its bit is set, so this capacitance adds to the bit.

| array | bit 0 | bit 1 | bit 2 | bit 3 | bit 4 |
|-------|-------|-------|-------|-------|-------|
| XT2P | 0.39 fF | 0.92 fF | 1.75 fF | 3.37 fF | 16.70 fF |
| XT2N | 30.24 fF | 30.78 fF | 1.69 fF | 2.70 fF | 4.98 fF |

The LSB is 7.19 fF, so bit 0 of the N arrays weighed about 5.2 LSB and bit 4 of the P arrays about 18.3 LSB. Counted from these couplings alone (no bench was run on that cut), the step from code 15 to 16 was +2.4 LSB in the P half and -7.4 LSB in the N half against +1 LSB designed, so the array was no longer monotonic.

## 3 Cause

The drop next to the driven track takes most of the coupling, and the channel order put the bit-4 drop there in the P arrays and the bit-0 drop there in the N arrays. The N arrays fare worse because the trim array is about half as tall as the main array, so every N track runs about 160 um beyond the trim array to the north bus field, side by side with the driven track.

## 4 Fix

The drops are sorted by falling size, so the largest bit sits nearest the driven track. They keep 2 um from the bottom-plate tracks, and a vss screen runs on each side of them from the far ring row to the vss bus, tied to the ring at both ends. The trim array is 24 um wider. The table below gives the couplings after the fix, in fF and as a fraction of the bit.

| array | C0 | bit 0 | bit 1 | bit 2 | bit 3 | bit 4 |
|-------|----|-------|-------|-------|-------|-------|
| XT2P | 11.51 (4.2%) | 0.34 (4.7%) | 0.73 (5.1%) | 1.40 (4.9%) | 2.60 (4.5%) | 4.98 (4.3%) |
| XT3P | 11.48 (4.2%) | 0.33 (4.6%) | 0.73 (5.1%) | 1.40 (4.9%) | 2.60 (4.5%) | 4.97 (4.3%) |
| XT2N | 12.14 (4.4%) | 0.34 (4.7%) | 0.73 (5.1%) | 1.40 (4.9%) | 2.60 (4.5%) | 4.98 (4.3%) |
| XT3N | 12.17 (4.5%) | 0.44 (6.1%) | 0.93 (6.4%) | 1.49 (5.2%) | 2.66 (4.6%) | 5.01 (4.4%) |

Most of what is left is the unit cell's own fringe from its TopMetal1 plate to its Metal5 plate (about 0.3 fF a unit), which raises C0 and every bit by nearly the same fraction. Coupling from any other signal net into a bit plate is at most 0.8 fF. The trimarray bench has not been run on the extracted netlist, because the OTA is not drawn yet.

## 5 Other faults met in this cut

The first GDS with the trim bits broke three rules of the kit's decks, and the fixes are in the table below.

| rule | count | cause | fix |
|------|-------|-------|-----|
| M2.b | 16 | The via of a 0.3 um switch strip sat 0.16 um from the Metal2 pad of its own gate contact. | A strip under 0.5 um carries its via on a Metal1 pad 0.35 um up (also used by the 0.25 um dummies of the CMFB gates). |
| M1.d | 48 | The same strips with their via pad stayed under 0.09 um2 of Metal1. | The Metal1 pad is 0.3 x 0.4 um. |
| M4.b | 8 | The Metal4 output of the code inverter was narrower than the via pad below its bend. | The vertical run is as wide as the pad. |
| TGO.e | 4 | A slot moved off the row pitch to clear a channel track left a gap of thick oxide under 0.86 um. | One ThickGateOx area covers the whole row. |

The switch rows first moved about 160 um east, because one offset was searched for the whole row until every riser cleared every channel track. Each slot now moves east on its own.

The first CMFB nets joined the two halves through the west bundle, where cmfb ran beside inn at 0.3 um spacing and picked up 69 fF from it, and vbias 55 fF from inp. cmfb and vbias now join east of the arrays, and the signal lines of the bundle sit 2 um apart. cmfb then carries 46 fF of wiring, 27 fF of it to vss, and its largest coupling to a signal net is 2.1 fF (outp).

The clock lines ran under the rows and up the bundle at 0.6 um pitch with the code lines right after them, so each phase line carried about 380 fF of wiring, 178 fF of it to each neighbouring line, and p2eb coupled 178 fF into code0. The clock lines now sit at 1.2 um pitch, the code lines start 4 um beyond the last clock line under the rows, and in the bundle vdd lies between the clock and code lines. Each phase line then carries 120 to 156 fF, about 60 fF of it to each neighbour, and the largest coupling from a clock line into a code line is 8.6 fF (p2eb to code0).
