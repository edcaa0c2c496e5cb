# INT1 second cut: summing-node wiring redrawn by columns

## 1 Design

Both capacitor arrays of layout/int1.py are now dealt column by column. Every column carries one top-plate net, whose plates join in TopMetal1 along the column and leave at one end on TopMetal2. The P half (sumn, rdirp, rdelp and the XT2P and XT3P plates) leaves south and the N half north, each to its own TopMetal1 and TopMetal2 buses, and the switches of each half sit in their own row beyond those buses. In the main array the P columns are placed outside, the N columns inside, with a dummy column between them. Bottom plates (Metal5) are on the driven nets, and each run of one bottom net drops once onto a Metal4 track in the channel beside its column. Nets that both switch rows need (inp, inn, vcm, vcmi, the clocks, vdd and vss) climb a Metal4 bundle west of the arrays.

The first cut had the plates the wrong way round in the main array. int1.py read the first pin of each capacitor as the bottom plate, so sumn, sump, rdirp and rdirn sat on Metal5 against R12. The first pin is now drawn on TopMetal1, as the kit, Magic and the schematic order them.

## 2 Extracted wiring

The figures below are sums of Magic's wiring capacitors per net, from `signoff run CONFIG --only drc,lvs,pex -v` on a scratch analog configuration that matches int1.gds against the unit listing that int1.py writes. The first column is the first-cut routing rebuilt at today's capacitor counts, and the second is this cut.

| net | first cut (fF) | this cut (fF) | largest parts in this cut (fF) |
|-----|----------------|---------------|--------------------------------|
| sump | 1663 | 240 | outn 133, vss 54, rdirn 21, vxp 18, rdeln 7 |
| sumn | 1643 | 264 | outp 132, vss 76, rdirp 22, vxn 18, rdelp 8 |
| rdirp | 1392 | 163 | vss 64, l4p 44, sumn 22, l2p 11, l1p 8 |
| rdirn | 1037 | 180 | vss 73, l4n 44, sump 21, l2n 12, rdeln 12 |
| rdelp | 222 | 62 | vss 32, l3p 11, sumn 8 |
| rdeln | 213 | 72 | vss 33, l3n 12, rdirn 12, sump 7 |

The couplings between the halves are gone in this cut. The following pairs are listed in the table with their extracted values.

| pair | first cut (fF) | this cut (fF) |
|------|----------------|---------------|
| sump to sumn | 538 | 0 |
| sumn to rdirn | 59 | 0 |
| rdirp to rdirn | 423 | 0 |
| sumn to outn | 9.7 | 0 |
| sump to vcm | 46 | 0 |
| largest other signal net into a summing node | 9.3 (l4p) | 1.5 (l4p) |

## 3 What is still over

The 150 fF target on every summing and right-plate net is met by rdelp and rdeln only. Most of what is left is the unit cell itself. Magic gives each 50 fF unit about 0.72 fF from its TopMetal1 plate to its own Metal5 plate outside the MIM area (0.3 fF on a 7.19 fF trim unit), so sumn carries 132 fF to outp and 18 fF to vxn from the 183 and 25 units that it owns. This part is in parallel with every unit, so it keeps the ratios of the main array (1.4% on each unit) but raises the trim array's units by about 4%. It cannot be wired away. Without it, sumn carries 114 fF and sump 89 fF, mainly to vss (TopMetal1 plates beside the ring and the dummy column, and the TopMetal1 bus) and to their own right plates, which are tied to the summing node or to vcmi in every phase.

## 4 Other fixes

The 20 um PMOS of the direct right-plate switches put its far end 20.8 um from the well tap (LU.a in the extra deck, 48 errors). A PMOS wider than 16 um is now drawn in two fingers, and the gate fingers join below the diffusion so the bar clears the middle contacts (Gat.d, Cnt.f). The tie from the dummy ring to vss left a 0.16 um notch in Metal5 (M5.b) and is now as wide as its landing. After these fixes both kit decks report zero errors on int1.gds.
