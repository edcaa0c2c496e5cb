# vcmi followers fighting at ss_cold

The first vcmi buffer had its PMOS follower XQOP and its replica diode XQD
with the bulk on vdd. With their sources near 1.2 V the body effect raised
their threshold by about 0.4 V at ss_cold, so the replica diode XQD was off,
the follower's gate fell to ground and the two followers conducted into each
other: the bias block drew 378 uA instead of 69 uA at ss_cold (operating
point, bias block with one OTA).

Both PMOS devices now sit in their own n-well with the bulk on the source, so
replica and follower match at every corner. The block draws 69 uA at ss_cold
and 91 uA at tt with its five 10 uA outputs loaded.
