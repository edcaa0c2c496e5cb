* ============================================================================
* trimcap.spice: 5-bit binary-weighted input capacitor array
* ============================================================================
.subckt trimcap top bot code0 code1 code2 code3 code4 vcm vdd vss unit_w=5u

* Switch width for one LSB unit. The code is static, so each bit has a bare
* NMOS to bot and one to vcm with no dummies. Near VCM a transmission gate
* of three times the width has only 30% less resistance, so NMOS alone is
* used. Widths scale with the bit so that every bit settles with the same
* time constant (0.55 ns at ss_hot) down to the PCell's least width.
.param wsw={unit_w*unit_w/50u}
.param wmin=0.3u

* The capacitor top plates (first pin) face bot and the bit plates, which
* lead to the summing node, and the bottom plates the driven pin top.

* ----------------------------------------------------------------------------
* C0, 38 units
* ----------------------------------------------------------------------------
XC0_01 bot top cap_cmim w={unit_w} l={unit_w}
XC0_02 bot top cap_cmim w={unit_w} l={unit_w}
XC0_03 bot top cap_cmim w={unit_w} l={unit_w}
XC0_04 bot top cap_cmim w={unit_w} l={unit_w}
XC0_05 bot top cap_cmim w={unit_w} l={unit_w}
XC0_06 bot top cap_cmim w={unit_w} l={unit_w}
XC0_07 bot top cap_cmim w={unit_w} l={unit_w}
XC0_08 bot top cap_cmim w={unit_w} l={unit_w}
XC0_09 bot top cap_cmim w={unit_w} l={unit_w}
XC0_10 bot top cap_cmim w={unit_w} l={unit_w}
XC0_11 bot top cap_cmim w={unit_w} l={unit_w}
XC0_12 bot top cap_cmim w={unit_w} l={unit_w}
XC0_13 bot top cap_cmim w={unit_w} l={unit_w}
XC0_14 bot top cap_cmim w={unit_w} l={unit_w}
XC0_15 bot top cap_cmim w={unit_w} l={unit_w}
XC0_16 bot top cap_cmim w={unit_w} l={unit_w}
XC0_17 bot top cap_cmim w={unit_w} l={unit_w}
XC0_18 bot top cap_cmim w={unit_w} l={unit_w}
XC0_19 bot top cap_cmim w={unit_w} l={unit_w}
XC0_20 bot top cap_cmim w={unit_w} l={unit_w}
XC0_21 bot top cap_cmim w={unit_w} l={unit_w}
XC0_22 bot top cap_cmim w={unit_w} l={unit_w}
XC0_23 bot top cap_cmim w={unit_w} l={unit_w}
XC0_24 bot top cap_cmim w={unit_w} l={unit_w}
XC0_25 bot top cap_cmim w={unit_w} l={unit_w}
XC0_26 bot top cap_cmim w={unit_w} l={unit_w}
XC0_27 bot top cap_cmim w={unit_w} l={unit_w}
XC0_28 bot top cap_cmim w={unit_w} l={unit_w}
XC0_29 bot top cap_cmim w={unit_w} l={unit_w}
XC0_30 bot top cap_cmim w={unit_w} l={unit_w}
XC0_31 bot top cap_cmim w={unit_w} l={unit_w}
XC0_32 bot top cap_cmim w={unit_w} l={unit_w}
XC0_33 bot top cap_cmim w={unit_w} l={unit_w}
XC0_34 bot top cap_cmim w={unit_w} l={unit_w}
XC0_35 bot top cap_cmim w={unit_w} l={unit_w}
XC0_36 bot top cap_cmim w={unit_w} l={unit_w}
XC0_37 bot top cap_cmim w={unit_w} l={unit_w}
XC0_38 bot top cap_cmim w={unit_w} l={unit_w}

* ----------------------------------------------------------------------------
* Bit 0, 1 unit
* ----------------------------------------------------------------------------
XC1_01 plate0 top cap_cmim w={unit_w} l={unit_w}

XS0    bot   code0  plate0 vss  sg13_hv_nmos w={max(wsw,wmin)}    l=0.45u ng=1  $ 12.9 k at ss_hot and VCM 1.5 V
XV0    vcm   ncode0 plate0 vss  sg13_hv_nmos w={max(wsw,wmin)}    l=0.45u ng=1  $ same time constant on the vcm side
XIN0   ncode0 code0 vss    vss  sg13_hv_nmos w=0.5u     l=0.45u ng=1  $ static, minimum size
XIP0   ncode0 code0 vdd    vdd  sg13_hv_pmos w=1u       l=0.4u  ng=1           $ complement of the static code bit

* ----------------------------------------------------------------------------
* Bit 1, 2 units
* ----------------------------------------------------------------------------
XC2_01 plate1 top cap_cmim w={unit_w} l={unit_w}
XC2_02 plate1 top cap_cmim w={unit_w} l={unit_w}

XS1    bot   code1  plate1 vss  sg13_hv_nmos w={max(2*wsw,wmin)} l=0.45u ng=1  $ to bot when the bit is set, width by bit weight
XV1    vcm   ncode1 plate1 vss  sg13_hv_nmos w={max(2*wsw,wmin)} l=0.45u ng=1  $ to vcm when clear, so the bit sends no charge
XIN1   ncode1 code1 vss    vss  sg13_hv_nmos w=0.5u     l=0.45u ng=1           $ complement of the static code bit
XIP1   ncode1 code1 vdd    vdd  sg13_hv_pmos w=1u       l=0.4u  ng=1           $ complement of the static code bit

* ----------------------------------------------------------------------------
* Bit 2, 4 units
* ----------------------------------------------------------------------------
XC4_01 plate2 top cap_cmim w={unit_w} l={unit_w}
XC4_02 plate2 top cap_cmim w={unit_w} l={unit_w}
XC4_03 plate2 top cap_cmim w={unit_w} l={unit_w}
XC4_04 plate2 top cap_cmim w={unit_w} l={unit_w}

XS2    bot   code2  plate2 vss  sg13_hv_nmos w={max(4*wsw,wmin)} l=0.45u ng=1  $ to bot when the bit is set, width by bit weight
XV2    vcm   ncode2 plate2 vss  sg13_hv_nmos w={max(4*wsw,wmin)} l=0.45u ng=1  $ to vcm when clear, so the bit sends no charge
XIN2   ncode2 code2 vss    vss  sg13_hv_nmos w=0.5u     l=0.45u ng=1           $ complement of the static code bit
XIP2   ncode2 code2 vdd    vdd  sg13_hv_pmos w=1u       l=0.4u  ng=1           $ complement of the static code bit

* ----------------------------------------------------------------------------
* Bit 3, 8 units
* ----------------------------------------------------------------------------
XC8_01 plate3 top cap_cmim w={unit_w} l={unit_w}
XC8_02 plate3 top cap_cmim w={unit_w} l={unit_w}
XC8_03 plate3 top cap_cmim w={unit_w} l={unit_w}
XC8_04 plate3 top cap_cmim w={unit_w} l={unit_w}
XC8_05 plate3 top cap_cmim w={unit_w} l={unit_w}
XC8_06 plate3 top cap_cmim w={unit_w} l={unit_w}
XC8_07 plate3 top cap_cmim w={unit_w} l={unit_w}
XC8_08 plate3 top cap_cmim w={unit_w} l={unit_w}

XS3    bot   code3  plate3 vss  sg13_hv_nmos w={max(8*wsw,wmin)} l=0.45u ng=1  $ to bot when the bit is set, width by bit weight
XV3    vcm   ncode3 plate3 vss  sg13_hv_nmos w={max(8*wsw,wmin)} l=0.45u ng=1  $ to vcm when clear, so the bit sends no charge
XIN3   ncode3 code3 vss    vss  sg13_hv_nmos w=0.5u     l=0.45u ng=1           $ complement of the static code bit
XIP3   ncode3 code3 vdd    vdd  sg13_hv_pmos w=1u       l=0.4u  ng=1           $ complement of the static code bit

* ----------------------------------------------------------------------------
* Bit 4, 16 units
* ----------------------------------------------------------------------------
XC16_01 plate4 top cap_cmim w={unit_w} l={unit_w}
XC16_02 plate4 top cap_cmim w={unit_w} l={unit_w}
XC16_03 plate4 top cap_cmim w={unit_w} l={unit_w}
XC16_04 plate4 top cap_cmim w={unit_w} l={unit_w}
XC16_05 plate4 top cap_cmim w={unit_w} l={unit_w}
XC16_06 plate4 top cap_cmim w={unit_w} l={unit_w}
XC16_07 plate4 top cap_cmim w={unit_w} l={unit_w}
XC16_08 plate4 top cap_cmim w={unit_w} l={unit_w}
XC16_09 plate4 top cap_cmim w={unit_w} l={unit_w}
XC16_10 plate4 top cap_cmim w={unit_w} l={unit_w}
XC16_11 plate4 top cap_cmim w={unit_w} l={unit_w}
XC16_12 plate4 top cap_cmim w={unit_w} l={unit_w}
XC16_13 plate4 top cap_cmim w={unit_w} l={unit_w}
XC16_14 plate4 top cap_cmim w={unit_w} l={unit_w}
XC16_15 plate4 top cap_cmim w={unit_w} l={unit_w}
XC16_16 plate4 top cap_cmim w={unit_w} l={unit_w}

XS4    bot   code4  plate4 vss  sg13_hv_nmos w={max(16*wsw,wmin)} l=0.45u ng=1 $ to bot when the bit is set, width by bit weight
XV4    vcm   ncode4 plate4 vss  sg13_hv_nmos w={max(16*wsw,wmin)} l=0.45u ng=1 $ to vcm when clear, so the bit sends no charge
XIN4   ncode4 code4 vss    vss  sg13_hv_nmos w=0.5u     l=0.45u ng=1           $ complement of the static code bit
XIP4   ncode4 code4 vdd    vdd  sg13_hv_pmos w=1u       l=0.4u  ng=1           $ complement of the static code bit

.ends trimcap
