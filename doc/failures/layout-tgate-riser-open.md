# Drawn transmission gate: side b left open

The first tgate drawn by layout/int1.py passed the kit's DRC decks with no error, but LVS of the gate alone (scratch analog configuration, `signoff run ... --only drc,lvs,pex`) failed: 7 nets in the layout against 6 in the schematic, and port b held none of the six source and drain terminals that belong to it.

The Metal5 riser of every gate started at the level of the side-a bar, 0.7 um above the Metal2 bar of side b, so the stack on side b ended in a Metal5 landing that touched nothing. The same open was present on every side-b net of the INT1 drawing.

Both risers now start at the side-b bar. LVS of the gate alone then reports 4 devices and 6 ports matched, and LVS of the drawn part of INT1 (865 units and 24 gates against the listing that int1.py writes) reports 961 devices and 22 ports matched.
