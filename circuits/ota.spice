* ============================================================================
* ota.spice: fully differential gain-boosted folded-cascode OTA
* ============================================================================
* Widths scale with ksl = itail/10u, so every OTA is built from 10 uA slices
* and the integrators set itail from their own loads. The cmfb pin drives the
* top PMOS sources, and vbias must come from the self-cascode replica of
* XM3 in bias.spice, or the output common mode moves by the difference.
* ota_core brings each booster output and its cascode gate out on separate
* pins so that the stability bench can break those loops; ota ties them.
.subckt ota_core inp inn outp outn cmfb ibias vdd vss bp1 gp1 bp2 gp2 bn1 gn1 bn2 gn2 itail=100u
.param ksl={itail/10u}
.param kfg={max(1,floor(ksl+0.5))}
* main path: NMOS pair, PMOS sources (cmfb) + PMOS cascodes, NMOS cascodes + NMOS sources
XM1  f1 inp tl  vss sg13_hv_nmos w={16u*ksl} l=0.45u ng={kfg}          $ gm/ID 23, 0.31 uA/um: gm for GBW, low offset
XM2  f2 inn tl  vss sg13_hv_nmos w={16u*ksl} l=0.45u ng={kfg}          $ matched to XM1
XM0  tl ibias vss vss sg13_hv_nmos w={12u*ksl} l=2u ng={2*kfg}         $ tail = itail, L 2u for output resistance, 0.67 V VDS at ss_cold
XM3  f1 cmfb vdd vdd sg13_hv_pmos w={2u*ksl} l=1u ng={kfg}             $ carries itail; gm/ID 3.4 keeps its noise below the pair
XM4  f2 cmfb vdd vdd sg13_hv_pmos w={2u*ksl} l=1u ng={kfg}             $ matched to XM3
XM5  outn gp1 f1 vdd sg13_hv_pmos w={10u*ksl} l=0.4u ng={kfg}          $ gm/ID 13.5, min L for speed, boosted
XM6  outp gp2 f2 vdd sg13_hv_pmos w={10u*ksl} l=0.4u ng={kfg}          $ matched to XM5
XM7  outn gn1 x1 vss sg13_hv_nmos w={4u*ksl} l=0.45u ng={kfg}          $ gm/ID 16, min L for speed, boosted
XM8  outp gn2 x2 vss sg13_hv_nmos w={4u*ksl} l=0.45u ng={kfg}          $ matched to XM7
XM9  x1 ibias vss vss sg13_hv_nmos w={6u*ksl} l=2u ng={kfg}            $ itail/2, gm/ID 9.3 and L 2u for low noise and high rout
XM10 x2 ibias vss vss sg13_hv_nmos w={6u*ksl} l=2u ng={kfg}            $ matched to XM9
* bias
XR0  ibias ibias vss vss sg13_hv_nmos w=12u l=2u ng=2                  $ 10 uA reference diode, matches XM0 and XM9
XR1  vpx ibias vss vss sg13_hv_nmos w=12u l=4u                         $ about 5.7 uA for the PMOS booster reference
XR2  vrp vpx vdd vdd sg13_hv_pmos w=1u l=1u                            $ sets vrp about 0.4 V below vdd, the fold-node level
XR3  vpx vpx vrp vdd sg13_hv_pmos w=20u l=0.4u                         $ self-cascode top, wide for a small VGS
XR4  vgn vpx vdd vdd sg13_hv_pmos w=1u l=1u                            $ about 5.7 uA for the NMOS booster reference
XR5  vrn vgn vss vss sg13_hv_nmos w=1u l=3u                            $ sets vrn about 0.4 V above vss
XR6  vgn vgn vrn vss sg13_hv_nmos w=4u l=0.5u                          $ self-cascode top
* boosters of the PMOS cascodes: NMOS pair, PMOS mirror, output at the sensing side
XB1  bp1 f1  tb1 vss sg13_hv_nmos w={0.3u*ksl} l=1u                    $ booster pair, gm/ID 10, L 1u for gain
XB2  db1 vrp tb1 vss sg13_hv_nmos w={0.3u*ksl} l=1u                    $ matched to XB1
XB3  bp1 db1 vdd vdd sg13_hv_pmos w={0.4u*ksl} l=0.4u                  $ booster mirror
XB4  db1 db1 vdd vdd sg13_hv_pmos w={0.4u*ksl} l=0.4u                  $ booster mirror diode
XB5  tb1 ibias vss vss sg13_hv_nmos w={1.2u*ksl} l=2u                  $ booster tail itail/10, fast enough to stay above the main GBW
XB6  bp2 f2  tb2 vss sg13_hv_nmos w={0.3u*ksl} l=1u                    $ as XB1
XB7  db2 vrp tb2 vss sg13_hv_nmos w={0.3u*ksl} l=1u                    $ as XB2
XB8  bp2 db2 vdd vdd sg13_hv_pmos w={0.4u*ksl} l=0.4u                  $ as XB3
XB9  db2 db2 vdd vdd sg13_hv_pmos w={0.4u*ksl} l=0.4u                  $ as XB4
XB10 tb2 ibias vss vss sg13_hv_nmos w={1.2u*ksl} l=2u                  $ as XB5
* boosters of the NMOS cascodes: PMOS pair, NMOS mirror
XB11 bn1 x1  tb3 vdd sg13_hv_pmos w={2u*ksl} l=0.4u                    $ booster pair, gm/ID 21 at its small current
XB12 db3 vrn tb3 vdd sg13_hv_pmos w={2u*ksl} l=0.4u                    $ matched to XB11
XB13 bn1 db3 vss vss sg13_hv_nmos w={0.2u*ksl} l=0.45u                 $ booster mirror
XB14 db3 db3 vss vss sg13_hv_nmos w={0.2u*ksl} l=0.45u                 $ booster mirror diode
XB15 tb3 vpx vdd vdd sg13_hv_pmos w={0.16u*ksl} l=2u                   $ booster tail about itail/24, from vpx
XB16 bn2 x2  tb4 vdd sg13_hv_pmos w={2u*ksl} l=0.4u                    $ as XB11
XB17 db4 vrn tb4 vdd sg13_hv_pmos w={2u*ksl} l=0.4u                    $ as XB12
XB18 bn2 db4 vss vss sg13_hv_nmos w={0.2u*ksl} l=0.45u                 $ as XB13
XB19 db4 db4 vss vss sg13_hv_nmos w={0.2u*ksl} l=0.45u                 $ as XB14
XB20 tb4 vpx vdd vdd sg13_hv_pmos w={0.16u*ksl} l=2u                   $ as XB15
.ends ota_core

.subckt ota inp inn outp outn cmfb ibias vdd vss itail=100u
XC inp inn outp outn cmfb ibias vdd vss gp1 gp1 gp2 gp2 gn1 gn1 gn2 gn2 ota_core itail={itail}
.ends ota
