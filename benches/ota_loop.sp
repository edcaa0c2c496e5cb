ota_loop: loop gains of one OTA in capacitive feedback with its SC CMFB
* ============================================================================
* ota_loop.sp: DC gain, unity-gain frequency and the phase margins of the
* differential loop, the common-mode loop (through the SC CMFB) and the four
* booster loops of one OTA, plus its supply current.
* ============================================================================
* Bench boundary: an ideal 10 uA into ibias, vdd {vdd}, an ideal vcm = vdd/2,
* and vbias from the replica that the OTA's header defines, fed an ideal
* 10 uA from its own supply (so idd_ua is the OTA's current alone).
*
* Feedback network (per side): Cf from the output to the opposite input, Cin
* from that input to vcm, Cin = Cf (1/beta - 1). The load param cleff is the
* effective load per side the way an integrator sees it: an explicit cload
* plus the network's Cf (1 - beta), so cload = cleff - Cf (1 - beta). The
* CMFB's capacitors and the OTA's own parasitics come on top, as in the filter.
*
* Loop breaks: Tian's two-run method (voltage then current injection) at
*   - both OTA inputs, in antiphase (differential loop),
*   - the OTA's cmfb pin (common-mode loop),
*   - each booster output / cascode gate pair (ota_core exposes them; the
*     cell `ota` ties each pair), one booster at a time.
*   T = -1 / (1 - 1/(2 (I1 V2 - V1 I2) + V1 + I2)), with V the voltage on the
*   load side of the break, I the current through the break source, run 1 =
*   voltage source AC 1, run 2 = current source AC 1 into the load side.
* Switches are held in phi1, then in phi2; every figure is the worst of both.
*
* vod (default 0) offsets the inputs' DC break sources by +-vod/2, which moves
* the differential output to vod (e.g. 0.8 for VCM +- 0.4 V per side), to
* read the gain and margins at the ends of the swing.
*
* DC operating point, for this bench only: each input gets 1 Tohm from its
* feedback output (the caps have no DC path), and the OTA's cmfb pin gets
* vbias + (output CM - vcm) through a 1 GH inductor, which is the steady
* state of the SC CMFB (open at every frequency of interest, so the AC loop
* runs through the capacitors alone).
*
* Figures: dc_gain_db (|vout_d / vin_d| at 1 Hz), ugf_mhz (|vout_d / vin_d|
* = 1 with the loop's own load), pm_dm_deg, pm_cm_deg, pm_boost_deg (worst
* of four), idd_ua (from vdd, OTA alone).
* ============================================================================
.include circuits/tgate.spice
.include circuits/cmfb.spice
.include circuits/ota.spice

.param itail=100u
.param scl={itail/100u}
.param beta=0.4
.param cleff={3p*scl}
.param cf={1p*scl}
.param cin={cf*(1/beta-1)}
.param cload={cleff-cf*(1-beta)}
.param cmcs=400f
.param cmcr=100f
.param iref=10u
.param vod=0

Vdd  vdd  0 {vdd}
Vddr vddr 0 {vdd}
Vcm  vcm  0 {vdd/2}
Iref 0 ibias {iref}

* vbias replica (stands for the bias block): PMOS self-cascode fed 10 uA
XQA  vq    vbias vddr vddr sg13_hv_pmos w=2u  l=1u
XQB  vbias vbias vq   vddr sg13_hv_pmos w=40u l=0.4u
Ivb  vbias 0 10u

* the OTA with its four booster breaks exposed
XOTA gip gin outp outn cmo ibias vdd 0 bp1 gp1 bp2 gp2 bn1 gn1 bn2 gn2 ota_core itail={itail}
Vbp1 gp1 bp1 dc 0 ac 0
Ibp1 0   gp1 dc 0 ac 0
Vbp2 gp2 bp2 dc 0 ac 0
Ibp2 0   gp2 dc 0 ac 0
Vbn1 gn1 bn1 dc 0 ac 0
Ibn1 0   gn1 dc 0 ac 0
Vbn2 gn2 bn2 dc 0 ac 0
Ibn2 0   gn2 dc 0 ac 0

* capacitive feedback; outn feeds inp and outp feeds inn
Cfp outn fbp {cf}
Rfp outn fbp 1T
Cip fbp  vcm {cin}
Cfn outp fbn {cf}
Rfn outp fbn 1T
Cin fbn  vcm {cin}
Vdp gip fbp dc {vod/2} ac 0
Idp 0   gip dc 0 ac 0
Vdn gin fbn dc {-vod/2} ac 0 180
Idn 0   gin dc 0 ac 0 180
Clp outp 0 {cload}
Cln outn 0 {cload}

* SC CMFB, switches held: phi1 here, phi1 then phi2 from the control block
XCM outp outn cmc vcm vbias p1 p1b p2 p2b vdd 0 cmfb cs={cmcs} cr={cmcr}
Vp1  p1  0 {vdd}
Vp1b p1b 0 0
Vp2  p2  0 0
Vp2b p2b 0 {vdd}
Vcb cmo cmc dc 0 ac 0
Icb 0   cmo dc 0 ac 0

* DC servo of this bench only
Ecs cms 0 vol='v(vbias) + (v(outp) + v(outn))/2 - v(vcm)'
Lcs cms cmo 1G

.control
set noaskquit
op
let vddv = v(vdd)
set vddv = $&vddv
let idd = -i(vdd) * 1e6
set idd = $&idd
set dcg = 1000
set ugf = 1e12
set pmdm = 360
set pmcm = 360
set pmbo = 360
foreach ph 1 2
  if $ph = 1
    alter vp1 dc = $vddv
    alter vp1b dc = 0
    alter vp2 dc = 0
    alter vp2b dc = $vddv
  else
    alter vp1 dc = 0
    alter vp1b dc = $vddv
    alter vp2 dc = $vddv
    alter vp2b dc = 0
  end
  * ---- differential loop, run 1: voltage injection in antiphase
  alter vdp acmag = 1
  alter vdn acmag = 1
  ac dec 40 1 10g
  let v1 = (v(gip) - v(gin)) / 2
  let i1 = (i(vdp) - i(vdn)) / 2
  let adb = db((v(outp) - v(outn)) / (v(gip) - v(gin)))
  meas ac ugf_p when adb = 0 fall = last > /dev/null
  let dcg_p = adb[0]
  if $&dcg_p lt $dcg
    set dcg = $&dcg_p
  end
  if $&ugf_p lt $ugf
    set ugf = $&ugf_p
  end
  set pr1 = $curplot
  alter vdp acmag = 0
  alter vdn acmag = 0
  * ---- differential loop, run 2: current injection in antiphase
  alter idp acmag = 1
  alter idn acmag = 1
  ac dec 40 1 10g
  let v2 = (v(gip) - v(gin)) / 2
  let i2 = (i(vdp) - i(vdn)) / 2
  let t = -1 / (1 - 1 / (2 * ({$pr1}.i1 * v2 - {$pr1}.v1 * i2) + {$pr1}.v1 + i2))
  let tdb = db(t)
  let tph = ph(t) * 180 / pi
  meas ac fc when tdb = 0 fall = last > /dev/null
  meas ac phc find tph at = $&fc > /dev/null
  let pm = 180 + phc - 360 * (phc gt 0)
  if $&pm lt $pmdm
    set pmdm = $&pm
  end
  alter idp acmag = 0
  alter idn acmag = 0
  * ---- common-mode loop through the CMFB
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
  meas ac fc when tdb = 0 fall = last > /dev/null
  meas ac phc find tph at = $&fc > /dev/null
  let pm = 180 + phc - 360 * (phc gt 0)
  if $&pm lt $pmcm
    set pmcm = $&pm
  end
  alter icb acmag = 0
  * ---- the four booster loops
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
    meas ac fc when tdb = 0 fall = last > /dev/null
    meas ac phc find tph at = $&fc > /dev/null
    let pm = 180 + phc - 360 * (phc gt 0)
    if $&pm lt $pmbo
      set pmbo = $&pm
    end
    alter ib$b acmag = 0
  end
end
let ugfm = $ugf / 1e6
echo dc_gain_db = $dcg
echo ugf_mhz = $&ugfm
echo pm_dm_deg = $pmdm
echo pm_cm_deg = $pmcm
echo pm_boost_deg = $pmbo
echo idd_ua = $idd
.endc
.end
