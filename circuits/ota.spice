* ============================================================================
* ota.spice: gain-boosted telescopic cascode OTA
* ============================================================================
.subckt ota_core inp inn outp outn cmfb ibias vrn vrp vbp vdd vss bp1 gp1 bp2 gp2 bn1 gn1 bn2 gn2 itail=100u
.param ksl={itail/10u}
.param kfg={max(1,floor(ksl/2+0.5))}

* ---------------------------------------------------------------- main stack
XM1  d1   inp  tail vss sg13_hv_nmos w={10u*ksl}  l=0.45u ng={kfg}      $ gm/ID 20 at 0.5 uA/um: gm for GBW, lowest noise per uA
XM2  d2   inn  tail vss sg13_hv_nmos w={10u*ksl}  l=0.45u ng={kfg}      $ matched to XM1
XM0  tail ibias vss vss sg13_hv_nmos w={12u*ksl}  l=2u    ng={2*kfg}    $ itail from the 10 uA diode, gm/ID 9, VDSAT about 0.19 V
XM3  outn gn1  d1   vss sg13_hv_nmos w={3.5u*ksl} l=0.45u ng={kfg}      $ gm/ID 15 at 1.4 uA/um: small gate for a fast booster
XM4  outp gn2  d2   vss sg13_hv_nmos w={3.5u*ksl} l=0.45u ng={kfg}      $ matched to XM3
XM5  outn gp1  s1   s1   sg13_hv_pmos w={7u*ksl}   l=0.4u  ng={kfg}      $ gm/ID 12, bulk on its source: a low VSG leaves the NMOS booster its VDS
XM6  outp gp2  s2   s2   sg13_hv_pmos w={7u*ksl}   l=0.4u  ng={kfg}      $ matched to XM5
XM7  s1   cmfb vdd  vdd sg13_hv_pmos w={2.5u*ksl} l=2u    ng={kfg}      $ gm/ID 3.7 at 2 uA/um and L 2u: low thermal and flicker noise against the pair
XM8  s2   cmfb vdd  vdd sg13_hv_pmos w={2.5u*ksl} l=2u    ng={kfg}      $ matched to XM7

* ---------------------------------------------------------------- bias diode
XR0  ibias ibias vss vss sg13_hv_nmos w=12u l=2u ng=2                   $ 10 uA reference diode, same density as XM0 and XB5

* ---------------------------------------------------------------- boosters of the PMOS cascodes
* NMOS pair sensing the cascode source against vrp. Its sources sit near
* vdd - 1.7 V, where body effect raises VGS and keeps the output side of the
* pair out of triode.
XB1  bp1  s1   tb1  vss sg13_hv_nmos w={0.25u*ksl} l=1u   ng=1          $ gm/ID 17 at 0.02 itail, L 1u for booster gain
XB2  db1  vrp  tb1  vss sg13_hv_nmos w={0.25u*ksl} l=1u   ng=1          $ matched to XB1
XB3  bp1  db1  vdd  vdd sg13_hv_pmos w={0.25u*ksl} l=0.5u ng=1          $ mirror, short so that its pole sits well above the loop's crossing
XB4  db1  db1  vdd  vdd sg13_hv_pmos w={0.25u*ksl} l=0.5u ng=1          $ matched to XB3
XB5  tb1  ibias vss vss sg13_hv_nmos w={0.24u*ksl} l=2u   ng=1          $ 0.02 itail, with 0.03 itail in each NMOS-cascode booster
XB6  bp2  s2   tb2  vss sg13_hv_nmos w={0.25u*ksl} l=1u   ng=1          $ as XB1
XB7  db2  vrp  tb2  vss sg13_hv_nmos w={0.25u*ksl} l=1u   ng=1          $ as XB2
XB8  bp2  db2  vdd  vdd sg13_hv_pmos w={0.25u*ksl} l=0.5u ng=1          $ as XB3
XB9  db2  db2  vdd  vdd sg13_hv_pmos w={0.25u*ksl} l=0.5u ng=1          $ as XB4
XB10 tb2  ibias vss vss sg13_hv_nmos w={0.24u*ksl} l=2u   ng=1          $ as XB5
XCB1 gp1  vdd  cap_cmim w={sqrt(3.3*ksl)*1u} l={sqrt(3.3*ksl)*1u}       $ 5 fF a 10 uA: booster crossing near 40 MHz, well below the pole at s1
XCB2 gp2  vdd  cap_cmim w={sqrt(3.3*ksl)*1u} l={sqrt(3.3*ksl)*1u}       $ matched to XCB1

* ---------------------------------------------------------------- boosters of the NMOS cascodes
* PMOS pair sensing the pair drain against vrn, bulk at vdd so that its VSG
* exceeds the cascode's VGS and the output side stays in saturation.
XB11 bn1  d1   tb3  vdd sg13_hv_pmos w={0.5u*ksl}  l=1u   ng=1          $ gm/ID 12: its VSG still clears the cascode's VGS
XB12 db3  vrn  tb3  vdd sg13_hv_pmos w={0.5u*ksl}  l=1u   ng=1          $ matched to XB11
XB13 bn1  db3  vss  vss sg13_hv_nmos w={0.15u*ksl} l=2u   ng=1          $ mirror, gm/ID 9: low gm keeps the booster's input noise down
XB14 db3  db3  vss  vss sg13_hv_nmos w={0.15u*ksl} l=2u   ng=1          $ matched to XB13
XB15 tb3  vbp  vdd  vdd sg13_hv_pmos w={0.48u*ksl} l=2u   ng=1          $ 0.03 itail from the vbp diode at 0.625 uA/um
XB16 bn2  d2   tb4  vdd sg13_hv_pmos w={0.5u*ksl}  l=1u   ng=1          $ as XB11
XB17 db4  vrn  tb4  vdd sg13_hv_pmos w={0.5u*ksl}  l=1u   ng=1          $ as XB12
XB18 bn2  db4  vss  vss sg13_hv_nmos w={0.15u*ksl} l=2u   ng=1          $ as XB13
XB19 db4  db4  vss  vss sg13_hv_nmos w={0.15u*ksl} l=2u   ng=1          $ as XB14
XB20 tb4  vbp  vdd  vdd sg13_hv_pmos w={0.48u*ksl} l=2u   ng=1          $ as XB15
XCB3 gn1  vss  cap_cmim w={sqrt(3.3*ksl)*1u} l={sqrt(3.3*ksl)*1u}       $ as XCB1, and it cuts the booster noise that the pair drain capacitance turns into current
XCB4 gn2  vss  cap_cmim w={sqrt(3.3*ksl)*1u} l={sqrt(3.3*ksl)*1u}       $ matched to XCB3
.ends ota_core

.subckt ota inp inn outp outn cmfb ibias vrn vrp vbp vdd vss itail=100u
XC inp inn outp outn cmfb ibias vrn vrp vbp vdd vss gp1 gp1 gp2 gp2 gn1 gn1 gn2 gn2 ota_core itail={itail}
.ends ota
