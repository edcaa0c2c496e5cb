# The kit's capacitor draw could not be read from a deck of its own

The model takes every capacitor unit at the value that the kit draws for it
on the sample's header. The first reader put the capacitors into a deck of
their own and listed them with ngspice's `show c`. Neither part held.

## 1 Cause

The kit's cap_cmim draws its mismatch with `agauss` in a subcircuit
parameter, and ngspice takes every such draw from one sequence seeded by
`.option seed` while it reads the deck. A unit's draw therefore depends on
every MOS and capacitor draw that comes before it in the deck. In a test
with two equal units on the header of sample 1, adding one transistor ahead
of them moved the second unit from 50.96 fF to 50.84 fF. A deck of the
capacitors alone draws valid values, but not those of the transistor run.

`show c : scale w l` lists the draws without an analysis, but cuts each
instance name to 21 characters (c.xdut.xi5.xcmfb.xcrn for
c.xdut.xi5.xcmfb.xcrn.c1), so the units of the trim array could not be told
apart. In batch mode a deck without an analysis also ends with an error
after its control section, which the run took as a failed simulation.

## 2 Fix

The draw run is the response bench's own deck, built by the same function on
the same header and netlist, with its transient, measures and control
section taken out. Its control section prints the kit's `scale`, `w` and
`l` of each capacitor by its full name and ends with `quit`. The values
printed inside the transistor deck itself, before its transient, were
compared with the draw run for all 1238 cap_cmim of sample 1 (INT1
extracted) and agree exactly. A test checks on the kit that the capacitance
after an operating point is the drawn scale times the model's value of the
unit.

The draws are matched to the model's branches by the two nets and the size
of each unit, so the extraction's own instance names can be used. A unit
that finds no draw, or a draw left over between the nets of a branch, stops
the run.
