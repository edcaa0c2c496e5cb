# INT1 first cut: rules hit in the kit's DRC decks

The first GDS of layout/int1.py was run through the kit's main deck (ihp-sg13g2.drc, deep mode) and its extra deck (sg13g2_maximal.drc, flat mode), each on one thread. Four rules failed, and each was fixed in the script.

| rule | count | cause | fix |
|------|-------|-------|-----|
| TM1.a | 1480, then 740 | The cmim PCell of the 1.79 um trim unit draws a TopMetal1 plate 1.26 um wide, and the 1.64 um stub that joined it left a narrow step. The first fix assumed the 0.34 um inset of the 50 fF unit, but the small unit is inset by 0.265 um. | The stub is placed from the plate outline that the PCell actually drew, and it covers the whole plate when the plate is narrower than 1.64 um. |
| M4.d | 4 | Buses of trim-plate nets with one track were a 0.39 x 0.3 um piece, below the 0.144 um2 least area. | Every bus is at least 1 um long. |
| M3.c1 | 4 | The Metal3 lane of each gate contact ended at the centre of its Via2, with no end cap. | The lane runs 0.145 um past the via. |
| NW.e1 | 1 | The well of the gate's PMOS ended 0.24 um beyond the ntap, where a thick-oxide well must enclose N+ by 0.62 um. | The well runs 0.7 um past the tap and the thick-oxide layer 1.0 um. |

After these fixes both decks report zero errors on int1.gds and on tgate.gds.
