* ============================================================================
* ota.spice: fully differential gain-boosted folded-cascode OTA
* ============================================================================
* Call: XOTA inp inn outp outn cmfb ibias vdd vss ota itail=100u
* Topology: NMOS input pair XM1/XM2 (tail XM0), folded into PMOS sources
* XM3/XM4 and PMOS cascodes XM5/XM6; NMOS cascodes XM7/XM8 over NMOS sources
* XM9/XM10. Each of the four cascodes is regulated by its own single-ended
* 5-transistor booster: NMOS pair + PMOS mirror for the PMOS cascodes (input
* at the fold node, ~0.4 V below vdd), PMOS pair + NMOS mirror for the NMOS
* cascodes (input ~0.4 V above vss). inp high drives outp high.
* Devices: 38 sg13_hv (11 main path, 7 bias, 4 x 5 boosters). NMOS bulks on
* vss, PMOS bulks on vdd.
*
* Scaling: ksl = itail/10u slices of 10 uA; every main-path width, every
* booster width and booster tail scales with ksl (big devices in ksl
* fingers). The bias branches are fixed: 2 x ~5.7 uA.
*
* ibias: takes the 10 uA reference into the diode XR0 (12u/2u, 2 fingers);
* the pin sits at one NMOS Vgs: 0.69 V (ff_hot) .. 0.77 V (tt) .. 0.86 V
* (ss_cold). Tail XM0 = itail, NMOS sources XM9/XM10 = itail/2 each, P-cascode
* booster tails itail/10 each, all mirrored from it.
*
* Booster references from PMOS and NMOS self-cascodes (XR2/XR3 fed 5 uA by
* XR1, XR5/XR6 fed by XR4): vrp = vdd - 0.38..0.49 V, vrn = 0.38..0.47 V
* (ss_cold .. ff_hot). The fold nodes and the NMOS-cascode sources are held
* there, so the PMOS sources (triode) see the same VGS and VDS as XR2.
*
* cmfb pin: gates of the PMOS sources XM3/XM4 (top), each of which carries
* itail (itail/2 for its input device, itail/2 for its cascode branch); a
* higher cmfb lowers the output common mode. Nominal gate voltage (output
* CM = vdd/2): tt 2.08 V, ss_cold 1.72 V, ss_hot 1.72 V, ff_hot 2.45 V
* (vdd - 1.15 .. 1.28 V).
* vbias replica that the bias block must build (one for all OTAs): a PMOS
* self-cascode, bottom sg13_hv_pmos w=2u l=1u (source and bulk on vdd),
* top sg13_hv_pmos w=40u l=0.4u (source on the bottom's drain, bulk on
* vdd), both gates and the top drain tied = vbias, sunk by 10 uA derived
* from the same reference as ibias (same as XR2/XR3 at 5 uA). It sits
* 0..7 mV above the cmfb voltage each OTA needs at every corner and itail.
*
* Supply current from vdd: 2 itail (PMOS sources) + 2 x itail/10 + 2 x
* ~itail/24 (boosters) + ~11.6 uA (bias) = 239 uA at itail = 100u, tt
* (2.39 x itail; 579 uA = 2.32 x at 250u). The 10 uA into ibias comes
* from the bias block on top.
*
* ota_core exposes each booster output / cascode gate pair (bp1/gp1,
* bp2/gp2 for the PMOS cascodes, bn1/gn1, bn2/gn2 for the NMOS cascodes) so
* that a bench can break the booster loops; the cell ota ties each pair.
*
* First cut at itail = 100u, load 3 pF per side (with the feedback network,
* beta = 0.4) plus the CMFB's caps (benches/ota_loop.sp, ota_tran.sp),
* worst of tt, ss_cold, ss_hot, ff_hot: DC gain 89.5 dB at VCM +- 0.4 V per
* side; unity-gain frequency 43 MHz (ss_hot); phase margins: differential
* 82 deg at 1 pF, 86 at 3 pF, 88 at 6 pF; common mode 85; boosters 68.7;
* tail VDS 0.67 V at ss_cold; differential slew 27.5 V/us (itail / load,
* the CMFB's 0.4 pF per side included).
.subckt ota_core inp inn outp outn cmfb ibias vdd vss bp1 gp1 bp2 gp2 bn1 gn1 bn2 gn2 itail=100u
.param ksl={itail/10u}
.param kfg={max(1,floor(ksl+0.5))}
* main path: NMOS pair, PMOS sources (cmfb) + PMOS cascodes, NMOS cascodes + NMOS sources
XM1  f1 inp tl  vss sg13_hv_nmos w={16u*ksl} l=0.45u ng={kfg}
XM2  f2 inn tl  vss sg13_hv_nmos w={16u*ksl} l=0.45u ng={kfg}
XM0  tl ibias vss vss sg13_hv_nmos w={12u*ksl} l=2u ng={2*kfg}
XM3  f1 cmfb vdd vdd sg13_hv_pmos w={2u*ksl} l=1u ng={kfg}
XM4  f2 cmfb vdd vdd sg13_hv_pmos w={2u*ksl} l=1u ng={kfg}
XM5  outn gp1 f1 vdd sg13_hv_pmos w={10u*ksl} l=0.4u ng={kfg}
XM6  outp gp2 f2 vdd sg13_hv_pmos w={10u*ksl} l=0.4u ng={kfg}
XM7  outn gn1 x1 vss sg13_hv_nmos w={4u*ksl} l=0.45u ng={kfg}
XM8  outp gn2 x2 vss sg13_hv_nmos w={4u*ksl} l=0.45u ng={kfg}
XM9  x1 ibias vss vss sg13_hv_nmos w={6u*ksl} l=2u ng={kfg}
XM10 x2 ibias vss vss sg13_hv_nmos w={6u*ksl} l=2u ng={kfg}
* bias
XR0  ibias ibias vss vss sg13_hv_nmos w=12u l=2u ng=2
XR1  vpx ibias vss vss sg13_hv_nmos w=12u l=4u
XR2  vrp vpx vdd vdd sg13_hv_pmos w=1u l=1u
XR3  vpx vpx vrp vdd sg13_hv_pmos w=20u l=0.4u
XR4  vgn vpx vdd vdd sg13_hv_pmos w=1u l=1u
XR5  vrn vgn vss vss sg13_hv_nmos w=1u l=3u
XR6  vgn vgn vrn vss sg13_hv_nmos w=4u l=0.5u
* boosters of the PMOS cascodes: NMOS pair, PMOS mirror, output at the sensing side
XB1  bp1 f1  tb1 vss sg13_hv_nmos w={0.3u*ksl} l=1u
XB2  db1 vrp tb1 vss sg13_hv_nmos w={0.3u*ksl} l=1u
XB3  bp1 db1 vdd vdd sg13_hv_pmos w={0.4u*ksl} l=0.4u
XB4  db1 db1 vdd vdd sg13_hv_pmos w={0.4u*ksl} l=0.4u
XB5  tb1 ibias vss vss sg13_hv_nmos w={1.2u*ksl} l=2u
XB6  bp2 f2  tb2 vss sg13_hv_nmos w={0.3u*ksl} l=1u
XB7  db2 vrp tb2 vss sg13_hv_nmos w={0.3u*ksl} l=1u
XB8  bp2 db2 vdd vdd sg13_hv_pmos w={0.4u*ksl} l=0.4u
XB9  db2 db2 vdd vdd sg13_hv_pmos w={0.4u*ksl} l=0.4u
XB10 tb2 ibias vss vss sg13_hv_nmos w={1.2u*ksl} l=2u
* boosters of the NMOS cascodes: PMOS pair, NMOS mirror
XB11 bn1 x1  tb3 vdd sg13_hv_pmos w={2u*ksl} l=0.4u
XB12 db3 vrn tb3 vdd sg13_hv_pmos w={2u*ksl} l=0.4u
XB13 bn1 db3 vss vss sg13_hv_nmos w={0.2u*ksl} l=0.45u
XB14 db3 db3 vss vss sg13_hv_nmos w={0.2u*ksl} l=0.45u
XB15 tb3 vpx vdd vdd sg13_hv_pmos w={0.16u*ksl} l=2u
XB16 bn2 x2  tb4 vdd sg13_hv_pmos w={2u*ksl} l=0.4u
XB17 db4 vrn tb4 vdd sg13_hv_pmos w={2u*ksl} l=0.4u
XB18 bn2 db4 vss vss sg13_hv_nmos w={0.2u*ksl} l=0.45u
XB19 db4 db4 vss vss sg13_hv_nmos w={0.2u*ksl} l=0.45u
XB20 tb4 vpx vdd vdd sg13_hv_pmos w={0.16u*ksl} l=2u
.ends ota_core

.subckt ota inp inn outp outn cmfb ibias vdd vss itail=100u
XC inp inn outp outn cmfb ibias vdd vss gp1 gp1 gp2 gp2 gn1 gn1 gn2 gn2 ota_core itail={itail}
.ends ota
