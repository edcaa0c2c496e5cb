ota_loop: loop gains of one OTA in capacitive feedback with its SC CMFB
* ============================================================================
* ota_loop.sp: OTA loop margins, DC gain and bias in one phase
* ============================================================================
* Loops are broken by Tian's two-run method (voltage, then current injection):
* at both inputs in antiphase, at the cmfb pin and at each booster output.
* The return ratio is T = -1 / (1 - 1/(2 (I1 V2 - V1 I2) + V1 + I2)).
*
* The SC CMFB has no DC path, so the cmfb pin is fed vbias + (output CM -
* vcm) through a 1 GH inductor, which is the loop's steady state and open at
* every frequency that matters. Each summing node returns through 10 Mohm
* to vcmi plus the offset of its feedback side's output from vcm, so the
* pair sits at vcmi whatever the output common mode does. With the
* integrator's switches on the summing node, their junction gmin rivals a
* 1 Gohm return, and the operating point at +-0.8 V failed at ss_cold. The
* return's pole lies below 10 kHz, far under every crossing.
*
* The subcircuit loop_network is the OTA's own integrator without its OTA
* and CMFB, which parlad/stability.py writes from the integrator netlist
* into each deck.
.include circuits/tgate.spice
.include circuits/cmfb.spice
.include circuits/ota.spice
.include circuits/bias.spice
.include circuits/trimcap.spice

* ---------------------------------------------------------------- network
.param itail=100u
.param cload=1p
.param cmcs=400f
.param cmcr=100f
.param phase=1

* ---------------------------------------------------------------- supplies and bias
* The bias block has its own supply, so idd_ua is the OTA's current alone.
Vdd   vdd  0 {vdd}
Vddb  vddb 0 {vdd}
XBIAS ibias ib2 ib3 ib4 ib5 vcm vcmi vbias vrn vrp vbp vddb 0 bias
XL2   ib2 ib2 0 0 sg13_hv_nmos w=12u l=2u ng=2
XL3   ib3 ib3 0 0 sg13_hv_nmos w=12u l=2u ng=2
XL4   ib4 ib4 0 0 sg13_hv_nmos w=12u l=2u ng=2
XL5   ib5 ib5 0 0 sg13_hv_nmos w=12u l=2u ng=2

* ---------------------------------------------------------------- OTA with booster breaks
XOTA gip gin outp outn cmo ibias vrn vrp vbp vdd 0 bp1 gp1 bp2 gp2 bn1 gn1 bn2 gn2 ota_core itail={itail}
Vbp1 gp1 bp1 dc 0 ac 0
Ibp1 0   gp1 dc 0 ac 0
Vbp2 gp2 bp2 dc 0 ac 0
Ibp2 0   gp2 dc 0 ac 0
Vbn1 gn1 bn1 dc 0 ac 0
Ibn1 0   gn1 dc 0 ac 0
Vbn2 gn2 bn2 dc 0 ac 0
Ibn2 0   gn2 dc 0 ac 0

* ---------------------------------------------------------------- integrator network, switches held
* Every switch of the integrator is held on or off as in this phase, so the
* sampling capacitors reach the summing nodes through their switches. The
* other integrators' branches that sample these outputs are cload.
XNET fbp fbn outp outn vcm vcmi p1 p1b p2 p2b p1e p1eb p2e p2eb c0 c1 c2 c3 c4 vdd 0 loop_network
Erp  dcp  0   vol='v(vcmi) + v(outn) - v(vcm)'
Rfp  dcp  fbp 10Meg
Ern  dcn  0   vol='v(vcmi) + v(outp) - v(vcm)'
Rfn  dcn  fbn 10Meg
Vdp  gip  fbp dc 0 ac 0
Idp  0    gip dc 0 ac 0
Vdn  gin  fbn dc 0 ac 0 180
Idn  0    gin dc 0 ac 0 180
Clp  outp 0 {cload}
Cln  outn 0 {cload}

* ---------------------------------------------------------------- SC CMFB, switches held
XCM  outp outn cmc vcm vbias p1 p1b p2 p2b vdd 0 cmfb cs={cmcs} cr={cmcr}
Vp1   p1   0 {phase == 1 ? vdd : 0}
Vp1b  p1b  0 {phase == 1 ? 0 : vdd}
Vp2   p2   0 {phase == 1 ? 0 : vdd}
Vp2b  p2b  0 {phase == 1 ? vdd : 0}
Vp1e  p1e  0 {phase == 1 ? vdd : 0}
Vp1eb p1eb 0 {phase == 1 ? 0 : vdd}
Vp2e  p2e  0 {phase == 1 ? 0 : vdd}
Vp2eb p2eb 0 {phase == 1 ? vdd : 0}
Vcb  cmo cmc dc 0 ac 0
Icb  0   cmo dc 0 ac 0
Ecs  cms 0 vol='v(vbias) + (v(outp) + v(outn))/2 - v(vcm)'
Lcs  cms cmo 1G

* nominal code 15 after the level shifters
Vc0  c0 0 {vdd}
Vc1  c1 0 {vdd}
Vc2  c2 0 {vdd}
Vc3  c3 0 {vdd}
Vc4  c4 0 0

* The held CMFB switches stall gmin and source stepping at ss_cold, and the
* transient fallback then lands with the pair in triode, so the operating
* point is seeded near its known state.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xota.tail)=0.4 v(xota.d1)=0.65 v(xota.d2)=0.65

.control
set noaskquit

* ---------------------------------------------------------------- bias
op
let idd_ua = -i(vdd) * 1e6
let tail_ua = @n.xota.xm0.nsg13_hv_nmos[ids] * 1e6
let idd_ratio = idd_ua / tail_ua
let tail_mv = v(xota.tail) * 1000
let vds1 = @n.xota.xm1.nsg13_hv_nmos[vds]
let vds2 = @n.xota.xm2.nsg13_hv_nmos[vds]
let sat1 = vds1 - @n.xota.xm1.nsg13_hv_nmos[vdss]
let sat2 = vds2 - @n.xota.xm2.nsg13_hv_nmos[vdss]
let pair_vds_mv = 1000 * vds1
let pair_sat_mv = 1000 * sat1
if sat2 lt sat1
  let pair_vds_mv = 1000 * vds2
  let pair_sat_mv = 1000 * sat2
end
let cm_offset_mv = 1000 * (v(cmo) - v(vbias))
let vcmi_v = v(vcmi)
echo "idd_ua = $&idd_ua"
echo "tail_ua = $&tail_ua"
echo "idd_ratio = $&idd_ratio"
echo "tail_mv = $&tail_mv"
echo "pair_vds_mv = $&pair_vds_mv"
echo "pair_sat_mv = $&pair_sat_mv"
echo "cm_offset_mv = $&cm_offset_mv"
echo "vcmi_v = $&vcmi_v"

* ---------------------------------------------------------------- differential loop
* Margins start at a value that every row rejects, and a loop that never
* crosses 0 dB keeps it, because a failed measure keeps its old value.
alter vdp acmag = 1
alter vdn acmag = 1
ac dec 40 1 10g
let v1 = (v(gip) - v(gin)) / 2
let i1 = (i(vdp) - i(vdn)) / 2
let adb = db((v(outp) - v(outn)) / (v(gip) - v(gin)))
let dc_gain_db = adb[0]
let gbw = -1
meas ac gbw when adb = 0 fall = last
let gbw_mhz = gbw / 1e6
echo "dc_gain_db = $&dc_gain_db"
echo "gbw_mhz = $&gbw_mhz"
set pr1 = $curplot
alter vdp acmag = 0
alter vdn acmag = 0
alter idp acmag = 1
alter idn acmag = 1
ac dec 40 1 10g
let v2 = (v(gip) - v(gin)) / 2
let i2 = (i(vdp) - i(vdn)) / 2
let t = -1 / (1 - 1 / (2 * ({$pr1}.i1 * v2 - {$pr1}.v1 * i2) + {$pr1}.v1 + i2))
let tdb = db(t)
let tph = ph(t) * 180 / pi
let fc = -1
let phc = 0
meas ac fc when tdb = 0 fall = last
meas ac phc find tph at = $&fc
let pm_dm_deg = -999
if fc gt 0
  let pm_dm_deg = 180 + phc - 360 * (phc gt 0)
end
let fc_dm_mhz = fc / 1e6
alter idp acmag = 0
alter idn acmag = 0
echo "fc_dm_mhz = $&fc_dm_mhz"
echo "pm_dm_deg = $&pm_dm_deg"

* ---------------------------------------------------------------- common-mode loop through the CMFB
alter vcb acmag = 1
ac dec 40 1 10g
let v1 = v(cmo)
let i1 = i(vcb)
set pr1 = $curplot
alter vcb acmag = 0
alter icb acmag = 1
ac dec 40 1 10g
let t = -1 / (1 - 1 / (2 * ({$pr1}.i1 * v(cmo) - {$pr1}.v1 * i(vcb)) + {$pr1}.v1 + i(vcb)))
let tdb = db(t)
let tph = ph(t) * 180 / pi
let fc = -1
let phc = 0
meas ac fc when tdb = 0 fall = last
meas ac phc find tph at = $&fc
let pm_cm_deg = -999
if fc gt 0
  let pm_cm_deg = 180 + phc - 360 * (phc gt 0)
end
let fc_cm_mhz = fc / 1e6
alter icb acmag = 0
echo "fc_cm_mhz = $&fc_cm_mhz"
echo "pm_cm_deg = $&pm_cm_deg"

* ---------------------------------------------------------------- booster loops, one at a time
foreach b p1 p2 n1 n2
  alter vb$b acmag = 1
  ac dec 40 1 10g
  let v1 = v(g$b)
  let i1 = i(vb$b)
  set pr1 = $curplot
  alter vb$b acmag = 0
  alter ib$b acmag = 1
  ac dec 40 1 10g
  let t = -1 / (1 - 1 / (2 * ({$pr1}.i1 * v(g$b) - {$pr1}.v1 * i(vb$b)) + {$pr1}.v1 + i(vb$b)))
  let tdb = db(t)
  let tph = ph(t) * 180 / pi
  let fc = -1
  let phc = 0
  meas ac fc when tdb = 0 fall = last
  meas ac phc find tph at = $&fc
  let pm = -999
  if fc gt 0
    let pm = 180 + phc - 360 * (phc gt 0)
  end
  let fcm = fc / 1e6
  echo "pm_boost_$b = $&pm"
  echo "fc_boost_$b = $&fcm"
  alter ib$b acmag = 0
end

* ---------------------------------------------------------------- DC gain at the ends of the swing
* The break sources offset the summing nodes by -+0.4 V, which the loop
* turns into a differential output of +-0.8 V.
alter vdp dc = 0.4
alter vdn dc = -0.4
op
let vod_high = v(outp) - v(outn)
echo "vod_high = $&vod_high"
alter vdp acmag = 1
alter vdn acmag = 1
ac dec 10 1 10
let adb = db((v(outp) - v(outn)) / (v(gip) - v(gin)))
let dc_gain_high_db = adb[0]
echo "dc_gain_high_db = $&dc_gain_high_db"
alter vdp dc = -0.4
alter vdn dc = 0.4
op
let vod_low = v(outp) - v(outn)
echo "vod_low = $&vod_low"
ac dec 10 1 10
let adb = db((v(outp) - v(outn)) / (v(gip) - v(gin)))
let dc_gain_low_db = adb[0]
echo "dc_gain_low_db = $&dc_gain_low_db"
.endc
.end
