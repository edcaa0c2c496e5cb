# OTA noise of the first telescopic cut

The first gain-boosted telescopic cut gave ota_uv = 177 uV at tt and 85 C with
the 120 pF integrators of the time (`signoff sim signoff/parlad.toml noise
--corner tt --at temp=85`), against the folded OTA's 191 uV and an aim of
140 uV. A breakdown of `.noise` by device in the INT3 phi1 deck showed the
pair at 30 % of the output noise, the PMOS sources at 20 % and the four
NMOS-cascode boosters together at about 40 %.

The booster's input noise sits on the pair drain and becomes current through
the pair's output conductance and the drain capacitance. With the pair drain
only 0.1 V above VDSAT, the pair's gm/gds was about 30, so booster noise
20 times the pair's own reached the output almost in full. The PMOS sources
ran at gm/ID 5 with L = 1 um.

The fixes, in the order they were run, with ota_uv after each:

| change | ota_uv |
|---|---|
| capacitor on each NMOS-cascode gate (XCB3, XCB4) | 168 uV |
| pair drain 0.2 V above VDSAT (vrn from 140 k), PMOS sources at gm/ID 3.7 and L = 2 um with vrp 0.65 V below vdd | 159 uV |
| NMOS-cascode boosters with a wider pair (gm/ID 12) and a long mirror (gm/ID 9) | 155 uV |

The integrators were then scaled to 155 pF, and the same OTA gives 138.7 uV
at tt (137.9 uV at ss_cold and ss_hot, 139.6 uV at ff_hot), all at 85 C.
