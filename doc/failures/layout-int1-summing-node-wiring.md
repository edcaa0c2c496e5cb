# INT1 first cut: summing-node wiring far above its estimate

The drawn part of INT1 (both capacitor arrays and the 24 transmission gates, without the OTA and the CMFB) was extracted by Magic with capacitance only, through signoff's pex check on a scratch analog configuration that matched the GDS against the unit listing written by layout/int1.py. The wiring adds far more to the summing nodes than the 20 fF that circuits/int1.spice estimates.

The figures below are the sums of the extracted wiring capacitors of each net in that run.

| net | all wiring | largest parts |
|-----|-----------|---------------|
| sump | 1514 fF | sumn 635 fF, vss 587 fF, rdirp 72 fF, outn 71 fF, vxp 16 fF |
| sumn | 1438 fF | sump 635 fF, rdirp 384 fF, vss 158 fF, rdirn 132 fF, outp 72 fF |
| outp | 1157 fF | |
| outn | 1172 fF | |

The cause is the routing scheme of the first cut. Every unit drops both plates onto Metal3 tracks in the channel beside its column, and the top-plate tracks of rdirn, rdirp, sumn and sump sit side by side at 0.3 um spacing over the whole height of the array (about 240 um), in nearly every channel, because the common-centroid dealing spreads every capacitor over every column. The Metal4 buses below the array repeat the same pattern over about 400 um.

Most of this load goes to a node that is held in both phases (vss, the other summing node, the right plates), so it lowers the feedback factor and slows settling rather than moving a coefficient. The couplings to outp, outn and vxp do add to a coefficient: about 72 fF on a 6.45 pF feedback capacitor (1.1%) and 16 fF on the 0.9 pF vx branch (1.8%).

This is not fixed yet. The next cut should keep the top-plate nets off long parallel runs: deal the array column by column so that a channel carries one top-plate net, join top plates of one net within a row in TopMetal1, bring the summing nodes out on their own side of the array with spacing of several um to every other bus, and place the OTA at that side.
