# INT1 OTA first cut: tail wells on a stray net and short pins

The OTA of INT1 (ota_core at itail = 220 uA) is drawn by layout/int1.py east of the main array, and the whole INT1 was run through a scratch analog configuration against the flat schematic that parlad.netlist writes with DRAWN = {"INT1"}. The first two builds failed as listed below.

| check | figure | cause | fix |
|-------|--------|-------|-----|
| kit DRC (ihp-sg13g2.drc, deep) | 3 errors of Pin.f_M4 | the pins of vrn, vrp and vbp were drawn 1 um long on spines that end at one track, so they left the Metal4 | the pin now covers the landing at the top of the spine |
| LVS | 108 nets in the layout against 106 in the schematic, xota_xc_s1 and xota_xc_s2 unmatched | the well taps of XM5 and XM6 were tied to tracks named s1 and s2 instead of the cascode source nets, so each well floated on a net of its own | the well of each cascode takes the bulk pin of its device from the schematic |

After both fixes, and with a dummy finger at each end of the pair, the signoff run reported no DRC violation, LVS of 1082 devices and 30 ports (the shorted dummies are dropped), and 7597 fF of wiring. Both kit decks, run by hand on one thread, reported zero errors.

The OTA adds about 75 fF to each summing node against the round before (sump 240 fF to 313 fF, sumn 264 fF to 344 fF, sums of the extracted wiring capacitors). Most of it goes to vss through the screen track between the two gate tracks of the pair and the 150 um Metal4 run from each summing-node bus to the pair. This run is not short, because the two buses lie 304 um apart at the south and north edges of the array. The pair is therefore placed midway so that both runs have the same length. Moving the summing-node buses to the east end of the array would shorten the runs and is not done.
