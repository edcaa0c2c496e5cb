# Booster loop margin of the PMOS cascodes below 60 degrees

With the PMOS-cascode boosters at 0.035 itail and a mirror of L = 1 um, their
loop crossed 0 dB at 140 MHz with 50.6 degrees of margin at tt (benches/ota_loop.sp
by hand, itail = 100 uA). A shorter mirror (L = 0.5 um) moved the crossing to
190 MHz with the margin unchanged, so the second pole is at the cascode source
node, not in the mirror.

The boosters now run at 0.02 itail, and a cap_cmim of 5 fF per 10 uA of tail
(XCB1, XCB2) loads each cascode gate. The crossing fell to 42 MHz and the
margin rose to 82 degrees at tt. The NMOS-cascode boosters got the same
capacitor (XCB3, XCB4), which also narrows the band over which their noise
reaches the pair drains.
