# Booster of the PMOS cascodes out of saturation at ss_cold

The first cut of the telescopic OTA left the output-side NMOS of each
PMOS-cascode booster (XB1, XB6) with a VDS of 0.094 V at ss_cold against a
VDSAT of 0.133 V, at itail = 100 uA with ideal references (vrp = VDD - 0.5 V).
Its VDS is the booster pair's VGS less the cascode's VSG, and both move
together over the corners, so narrowing the pair bought only 5 mV.

The PMOS cascodes XM5 and XM6 now have their bulk on their own source and run
at gm/ID 13. Without the body effect their VSG drops, and the booster's VDS
rose to 0.30 V at ss_cold (VDSAT 0.13 V) and 0.41 V at tt. The cost is an
n-well on each cascode source node, which the booster loop margin covers
(pm_boost 77 deg or more at the four corners).
