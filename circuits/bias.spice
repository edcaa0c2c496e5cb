* ============================================================================
* bias.spice: beta-multiplier reference, bias currents and VCM
* ============================================================================
.subckt bias ibias1 ibias2 ibias3 ibias4 ibias5 vcm vbias vdd vss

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
* The pull-up takes its gate from VCM, so it conducts only once VDD passes
* two thresholds, and it passes a fraction of a microamp once the core runs.
XMS1  pullup vcm    vdd    vdd  sg13_hv_pmos w=0.3u l=10u  ng=1  $ weak pull-up, two in series
XMS4  start  vcm    pullup vdd  sg13_hv_pmos w=0.3u l=10u  ng=1  $ for lack of a longer PCell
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
* CMFB bias replica
* ----------------------------------------------------------------------------
* A self-cascode copy of the OTA's top PMOS source, fed 10 uA, gives the
* gate voltage that every OTA needs at its cmfb pin within a few mV.
XMR   vq     vbias  vdd    vdd  sg13_hv_pmos w=2u      l=1u      ng=1  $ OTA top source, bottom half
XMRT  vbias  vbias  vq     vdd  sg13_hv_pmos w=40u     l=0.4u    ng=4  $ OTA top source, top half
XMRC  vbias  ncasc  rsrc   vss  sg13_hv_nmos w=8u      l=1u      ng=2  $ M5 scaled, 10 uA
XMRS  rsrc   ngate  vss    vss  sg13_hv_nmos w=16u     l=2u      ng=2  $ M1 scaled, 10 uA

* ----------------------------------------------------------------------------
* VCM
* ----------------------------------------------------------------------------
* Two equal PMOS diodes, each in its own well, split VDD in half at any
* corner. The 24.6 pF holds a 0.1 pC packet to 4 mV, but the divider's
* output resistance is about 120 k, so a net one-sided load of 0.4 uA would
* pull VCM by about 50 mV.
XMV1  vcm    vcm    vdd    vdd  sg13_hv_pmos w=0.5u l=4u   ng=1  $ 1.9 uA at tt
XMV2  vss    vss    vcm    vcm  sg13_hv_pmos w=0.5u l=4u   ng=1
XCV1  vdd    vcm    cap_cmim w=64u l=64u                         $ 6.15 pF
XCV2  vdd    vcm    cap_cmim w=64u l=64u
XCV3  vcm    vss    cap_cmim w=64u l=64u
XCV4  vcm    vss    cap_cmim w=64u l=64u

.ends bias
