* ============================================================================
* bias.spice: reference, OTA bias currents, references and VCM
* ============================================================================
.subckt bias ibias1 ibias2 ibias3 ibias4 ibias5 vcm vcmi vbias vrn vrp vbp vdd vss

* ----------------------------------------------------------------------------
* Beta-multiplier core, 5 uA a branch
* ----------------------------------------------------------------------------
* Both mirrors are cascoded, and each cascode gate is taken from the far end
* of a resistor in its own diode branch, so no separate bias branch is needed.
XM1   nsrc1  ngate  vss    vss  sg13_hv_nmos w=8u   l=2u   ng=1  $ gm/ID 10, L 2u: 0.67 uA/um
XM2   nsrc2  ngate  rdeg   vss  sg13_hv_nmos w=32u  l=2u   ng=4  $ K = 4
XR1   rdeg   vss    vss    rppd w=1u   l=64u                     $ 16.5 k for 5 uA
XM5   ngate  ncasc  nsrc1  vss  sg13_hv_nmos w=4u   l=1u   ng=1  $ gm/ID 10, L 1u: 1.5 uA/um
XM6   pcasc  ncasc  nsrc2  vss  sg13_hv_nmos w=4u   l=1u   ng=1
XR2   ncasc  ngate  vss    rppd w=0.5u l=175u                    $ 90 k, 0.45 V sets VDS of M1 and M2

XM3   psrc1  pgate  vdd    vdd  sg13_hv_pmos w=14u  l=2u   ng=2  $ gm/ID 8, L 2u: 0.36 uA/um
XM4   psrc2  pgate  vdd    vdd  sg13_hv_pmos w=14u  l=2u   ng=2
XM7   ncasc  pcasc  psrc1  vdd  sg13_hv_pmos w=12u  l=1u   ng=2  $ gm/ID 10, L 1u: 0.44 uA/um
XM8   pgate  pcasc  psrc2  vdd  sg13_hv_pmos w=12u  l=1u   ng=2
XR3   pgate  pcasc  vss    rppd w=0.5u l=175u                    $ 90 k, 0.45 V sets VSD of M3 and M4

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* The pull-up takes its gate from the VCM divider, so it conducts only once
* VDD passes two thresholds, and it passes a fraction of a microamp once the
* core runs. The divider and not the buffered vcm is used, because the buffer
* itself runs on the reference.
XMS1  pullup vcmr   vdd    vdd  sg13_hv_pmos w=0.3u l=10u  ng=1  $ weak pull-up, two in series
XMS4  start  vcmr   pullup vdd  sg13_hv_pmos w=0.3u l=10u  ng=1  $ for lack of a longer PCell
XMS2  pgate  start  vss    vss  sg13_hv_nmos w=1u   l=1u   ng=1  $ pulls the PMOS gates down
XMS3  start  ngate  vss    vss  sg13_hv_nmos w=8u   l=2u   ng=1  $ copy of M1, 5 uA against the pull-up

* ----------------------------------------------------------------------------
* OTA bias outputs, 10 uA each
* ----------------------------------------------------------------------------
XMO1  osrc1  pgate  vdd    vdd  sg13_hv_pmos w=28u  l=2u   ng=4  $ 2 x M3
XMC1  ibias1 pcasc  osrc1  vdd  sg13_hv_pmos w=24u  l=1u   ng=4  $ 2 x M7
XMO2  osrc2  pgate  vdd    vdd  sg13_hv_pmos w=28u  l=2u   ng=4
XMC2  ibias2 pcasc  osrc2  vdd  sg13_hv_pmos w=24u  l=1u   ng=4
XMO3  osrc3  pgate  vdd    vdd  sg13_hv_pmos w=28u  l=2u   ng=4
XMC3  ibias3 pcasc  osrc3  vdd  sg13_hv_pmos w=24u  l=1u   ng=4
XMO4  osrc4  pgate  vdd    vdd  sg13_hv_pmos w=28u  l=2u   ng=4
XMC4  ibias4 pcasc  osrc4  vdd  sg13_hv_pmos w=24u  l=1u   ng=4
XMO5  osrc5  pgate  vdd    vdd  sg13_hv_pmos w=28u  l=2u   ng=4
XMC5  ibias5 pcasc  osrc5  vdd  sg13_hv_pmos w=24u  l=1u   ng=4

* ----------------------------------------------------------------------------
* Pair replica: vcmi and vrn
* ----------------------------------------------------------------------------
* XQP runs at the density of the OTA pair, and its source sits on the tail
* level that the resistor sets. Class-AB followers copy its gate to vcmi, so
* vcmi can take the 50 to 130 pC that the right plates pass at start-up.
XQA1  qsa    pgate  vdd    vdd  sg13_hv_pmos w=14u     l=2u      ng=2  $ 5 uA, as M3
XQA2  qga    pcasc  qsa    vdd  sg13_hv_pmos w=12u     l=1u      ng=2  $ as M7
XQN   qga    qga    qgr    vss  sg13_hv_nmos w=20u     l=0.45u   ng=2  $ follower replica, 0.25 uA/um
XQP   qgr    qgr    qtail  vss  sg13_hv_nmos w=10u     l=0.45u   ng=2  $ OTA pair density, 0.5 uA/um
XQB1  qsb    pgate  vdd    vdd  sg13_hv_pmos w=7u      l=2u      ng=1  $ 2.5 uA into qgr
XQB2  qgr    pcasc  qsb    vdd  sg13_hv_pmos w=6u      l=1u      ng=1
XQD   qgc    qgc    qgr    qgr  sg13_hv_pmos w=20u     l=0.4u    ng=2  $ follower replica, 0.125 uA/um, bulk on source
XQC1  qgc    ncasc  qsc    vss  sg13_hv_nmos w=2u      l=1u      ng=1  $ takes the 2.5 uA back out
XQC2  qsc    ngate  vss    vss  sg13_hv_nmos w=4u      l=2u      ng=1
XQT   qtail  vss    vss    rppd w=0.5u l=116u                      $ 60 k: tail level 0.44 V at 7.5 uA
XQRN1 qsn    pgate  vdd    vdd  sg13_hv_pmos w=7u      l=2u      ng=1  $ 2.5 uA
XQRN2 vrn    pcasc  qsn    vdd  sg13_hv_pmos w=6u      l=1u      ng=1
XQRN  vrn    qtail  vss    rppd w=0.5u l=272u                      $ 140 k: VDSAT of the pair plus 0.2 V, for the pair's gm/gds
XQON  vdd    qga    vcmi   vss  sg13_hv_nmos w=20u     l=0.45u   ng=2  $ 5 uA at rest, 100 uA with 0.2 V more VGS
XQOP  vss    qgc    vcmi   vcmi sg13_hv_pmos w=40u     l=0.4u    ng=4  $ twice XQD, so both followers rest at 5 uA
XCI1  vdd    vcmi   cap_cmim w=42u l=42u                           $ 2.7 pF, presets vcmi near 0.36 VDD
XCI2  vcmi   vss    cap_cmim w=56u l=56u                           $ 4.7 pF
XCN   vrn    vss    cap_cmim w=30u l=30u                           $ 1.35 pF

* ----------------------------------------------------------------------------
* PMOS references: vrp, vbias and vbp
* ----------------------------------------------------------------------------
* XPS is a copy of the OTA's top source at 2 uA/um, and its drain is held at
* vrp by a cascode matched to XPD, as the boosters hold the OTA's. vbias is
* then the gate voltage that every OTA needs at its cmfb pin.
XPR   vdd    vrp    vss    rppd w=0.5u l=252u                      $ 130 k: vrp 0.65 V below vdd at 5 uA
XPD   pcg    pcg    vrp    vrp  sg13_hv_pmos w=10u     l=0.4u    ng=2  $ cascode replica, 0.5 uA/um
XPD1  pcg    ncasc  pds1   vss  sg13_hv_nmos w=4u      l=1u      ng=1  $ 5 uA, as M5
XPD2  pds1   ngate  vss    vss  sg13_hv_nmos w=8u      l=2u      ng=1  $ as M1
XPS   prd    vbias  vdd    vdd  sg13_hv_pmos w=2.5u    l=2u      ng=1  $ OTA top source density, 2 uA/um
XPC   vbias  pcg    prd    prd  sg13_hv_pmos w=10u     l=0.4u    ng=2  $ matched to XPD
XPS1  vbias  ncasc  pss1   vss  sg13_hv_nmos w=4u      l=1u      ng=1  $ 5 uA
XPS2  pss1   ngate  vss    vss  sg13_hv_nmos w=8u      l=2u      ng=1
XPB   vbp    vbp    vdd    vdd  sg13_hv_pmos w=4u      l=2u      ng=1  $ booster tails, 0.625 uA/um
XPB1  vbp    ncasc  pbs1   vss  sg13_hv_nmos w=2u      l=1u      ng=1  $ 2.5 uA
XPB2  pbs1   ngate  vss    vss  sg13_hv_nmos w=4u      l=2u      ng=1
XCP   vdd    vrp    cap_cmim w=30u l=30u                           $ 1.35 pF, keeps vrp on vdd
XCB   vdd    vbias  cap_cmim w=30u l=30u                           $ 1.35 pF against the CMFB packets
XCBP  vdd    vbp    cap_cmim w=20u l=20u                           $ 0.6 pF

* ----------------------------------------------------------------------------
* VCM
* ----------------------------------------------------------------------------
* Two equal PMOS diodes, each in its own well, split VDD in half at any
* corner into vcmr, which drives only gates.
XMV1  vcmr   vcmr   vdd    vdd  sg13_hv_pmos w=2u   l=4u   ng=1  $ about 7.5 uA at tt: 30 k
XMV2  vss    vss    vcmr   vcmr sg13_hv_pmos w=2u   l=4u   ng=1
XCV1  vdd    vcmr   cap_cmim w=64u l=64u                         $ 6.15 pF a rail, presets vcmr at VDD/2
XCV3  vcmr   vss    cap_cmim w=64u l=64u

* Class-AB followers
* From rest the left plates pump charge one way until VCM follows the
* outputs, so vcm is driven by class-AB followers as vcmi is. Their replica
* diodes meet at vcmset, which the error amplifier below moves until vcm
* equals vcmr. Follower and replica run at different drain voltages, and
* that alone put vcm 6 to 12 mV above vcmr.
XVA1  vsa    pgate  vdd    vdd  sg13_hv_pmos w=7u      l=2u      ng=1  $ 2.5 uA, as XQB1
XVA2  vga    pcasc  vsa    vdd  sg13_hv_pmos w=6u      l=1u      ng=1
XVN   vga    vga    vcmset vss  sg13_hv_nmos w=10u     l=0.45u   ng=1  $ follower replica, 0.25 uA/um
XVD   vgc    vgc    vcmset vcmset sg13_hv_pmos w=20u   l=0.4u    ng=2  $ follower replica, 0.125 uA/um, bulk on source
XVC1  vgc    ncasc  vsc    vss  sg13_hv_nmos w=2u      l=1u      ng=1  $ takes the 2.5 uA back out, as XQC1
XVC2  vsc    ngate  vss    vss  sg13_hv_nmos w=4u      l=2u      ng=1
XVON  vdd    vga    vcm    vss  sg13_hv_nmos w=40u     l=0.45u   ng=4  $ four times XVN: 10 uA at rest, so the plate packets settle within a phase
XVOP  vss    vgc    vcm    vcm  sg13_hv_pmos w=80u     l=0.4u    ng=8  $ four times XVD
XCV2  vdd    vcm    cap_cmim w=64u l=64u                         $ 12.3 pF a rail, holds a 0.1 pC packet to 4 mV
XCV4  vcm    vss    cap_cmim w=64u l=64u
XCV5  vdd    vcm    cap_cmim w=64u l=64u
XCV6  vcm    vss    cap_cmim w=64u l=64u

* Error amplifier
* The PMOS pair compares vcm with vcmr. Its drains sit 1 V apart, so the pair
* is made long for its gm/gds. The NMOS load copies M1 under M5, so both load
* drains match.
XVET  vet    pgate  vdd    vdd  sg13_hv_pmos w=7u      l=2u      ng=1  $ 2.5 uA tail, as XVA1
XVEP1 veg    vcmr   vet    vet  sg13_hv_pmos w=20u     l=2u      ng=2  $ gm/ID 15, L 2u: 0.064 uA/um, gm/gds 2000 leaves 0.5 mV
XVEP2 vcmset vcm    vet    vet  sg13_hv_pmos w=20u     l=2u      ng=2
XVEC1 veg    ncasc  ves1   vss  sg13_hv_nmos w=1u      l=1u      ng=1  $ 1.25 uA/um, as M5
XVEC2 vcmset ncasc  ves2   vss  sg13_hv_nmos w=1u      l=1u      ng=1
XVEM1 ves1   veg    vss    vss  sg13_hv_nmos w=2u      l=2u      ng=1  $ 0.625 uA/um, as M1
XVEM2 ves2   veg    vss    vss  sg13_hv_nmos w=2u      l=2u      ng=1
XCE1  vdd    vcmset cap_cmim w=50u l=50u                         $ 3.75 pF a rail: 19 uS puts the loop at 400 kHz, well below the 5 MHz pole of vcm
XCE2  vcmset vss    cap_cmim w=50u l=50u

.ends bias
