ota_block: five OTAs in their transfer-phase networks, gain, bandwidth, offset and swing
* ============================================================================
* ota_block.sp: OTA figures for the real-number model
* ============================================================================
* One operating point and one AC sweep serve all five OTAs, since their
* networks share nothing but the bias block. The series sources at the
* inputs leave every load in place, so v(out)/v(in) is the OTA's gain with
* its own feedback network and load.
.include circuits/tgate.spice
.include circuits/cmfb.spice
.include circuits/ota.spice
.include circuits/bias.spice

* ---------------------------------------------------------------- one OTA network
* The summing nodes return to vcmi plus the opposite output's offset from
* vcm through 1 Gohm, so the OTA sits in unity-gain DC feedback at vcmi and
* the pair's input difference is its offset. The CMFB switches are held in
* the network's phase (pins p1 p1b p2 p2b).
.subckt ota_network ibias vcm vcmi vbias vrn vrp vbp p1 p1b p2 p2b vdd itail=100u cf=1p cin=1p cload=1p cmcs=400f cmcr=100f
XOTA gip gin outp outn cmo ibias vrn vrp vbp vdd 0 ota itail={itail}
Cfp  outn fbp {cf}
Cip  fbp  vcm {cin}
Cfn  outp fbn {cf}
Cin  fbn  vcm {cin}
Clp  outp 0 {cload}
Cln  outn 0 {cload}
Vdp  gip  fbp dc 0 ac 0.5
Vdn  gin  fbn dc 0 ac 0.5 180
Erp  dcp  0   vol='v(vcmi) + v(outn) - v(vcm)'
Rfp  dcp  fbp 1G noisy=0
Ern  dcn  0   vol='v(vcmi) + v(outp) - v(vcm)'
Rfn  dcn  fbn 1G noisy=0
XCM  outp outn cmc vcm vbias p1 p1b p2 p2b vdd 0 cmfb cs={cmcs} cr={cmcr}
Vcb  cmo  cmc dc 0
Ecs  cms  0   vol='v(vbias) + (v(outp) + v(outn))/2 - v(vcm)'
Lcs  cms  cmo 1G
.ends ota_network

* ---------------------------------------------------------------- networks
* Defaults only: parlad/model.py sets each OTA's own from parlad/loops.py networks()
.param itail1=220u cf1=9.65p  cin1=4.73p cload1=5.10p
.param itail2=250u cf2=12.1p  cin2=6.35p cload2=5.65p
.param itail3=250u cf3=8.15p  cin3=8.90p cload3=1.70p
.param itail4=180u cf4=8.60p  cin4=2.45p cload4=1f
.param itail5=340u cf5=11.7p  cin5=4.40p cload5=1f

Vdd   vdd  0 {vdd}
Vddb  vddb 0 {vdd}
XBIAS ib1 ib2 ib3 ib4 ib5 vcm vcmi vbias vrn vrp vbp vddb 0 bias

* INT1 to INT3 transfer in phi1, INT4 and INT5 in phi2
XB1 ib1 vcm vcmi vbias vrn vrp vbp vdd 0 0 vdd vdd ota_network itail={itail1} cf={cf1} cin={cin1} cload={cload1}
XB2 ib2 vcm vcmi vbias vrn vrp vbp vdd 0 0 vdd vdd ota_network itail={itail2} cf={cf2} cin={cin2} cload={cload2}
XB3 ib3 vcm vcmi vbias vrn vrp vbp vdd 0 0 vdd vdd ota_network itail={itail3} cf={cf3} cin={cin3} cload={cload3}
XB4 ib4 vcm vcmi vbias vrn vrp vbp 0 vdd vdd 0 vdd ota_network itail={itail4} cf={cf4} cin={cin4} cload={cload4}
XB5 ib5 vcm vcmi vbias vrn vrp vbp 0 vdd vdd 0 vdd ota_network itail={itail5} cf={cf5} cin={cin5} cload={cload5}

* The held CMFB switches stall gmin and source stepping at ss_cold, so the
* operating point is seeded near its known state.
.nodeset v(xb1.outp)={vdd/2} v(xb1.outn)={vdd/2} v(xb1.xota.xc.tail)=0.4 v(xb1.xota.xc.d1)=0.65 v(xb1.xota.xc.d2)=0.65
.nodeset v(xb2.outp)={vdd/2} v(xb2.outn)={vdd/2} v(xb2.xota.xc.tail)=0.4 v(xb2.xota.xc.d1)=0.65 v(xb2.xota.xc.d2)=0.65
.nodeset v(xb3.outp)={vdd/2} v(xb3.outn)={vdd/2} v(xb3.xota.xc.tail)=0.4 v(xb3.xota.xc.d1)=0.65 v(xb3.xota.xc.d2)=0.65
.nodeset v(xb4.outp)={vdd/2} v(xb4.outn)={vdd/2} v(xb4.xota.xc.tail)=0.4 v(xb4.xota.xc.d1)=0.65 v(xb4.xota.xc.d2)=0.65
.nodeset v(xb5.outp)={vdd/2} v(xb5.outn)={vdd/2} v(xb5.xota.xc.tail)=0.4 v(xb5.xota.xc.d1)=0.65 v(xb5.xota.xc.d2)=0.65

.control
set noaskquit

* ---------------------------------------------------------------- offset and swing
* Each output side swings from its NMOS cascode's source plus that
* cascode's VDSAT up to its PMOS cascode's source less that one's VDSAT.
op
foreach k 1 2 3 4 5
  let offset = v(xb{$k}.gip) - v(xb{$k}.gin)
  let low = v(xb{$k}.xota.xc.d1) + @n.xb{$k}.xota.xc.xm3.nsg13_hv_nmos[vdss]
  let high = v(xb{$k}.xota.xc.s1) - abs(@n.xb{$k}.xota.xc.xm5.nsg13_hv_pmos[vdss])
  let mid = (v(xb{$k}.outp) + v(xb{$k}.outn)) / 2
  let room = high - mid
  if (mid - low) lt room
    let room = mid - low
  end
  let swing = 2 * room
  echo "int{$k}_offset = $&offset"
  echo "int{$k}_swing = $&swing"
end

* ---------------------------------------------------------------- gain and bandwidth
* A bandwidth that never crosses 0 dB keeps its seed of -1, which the
* reader rejects, because a failed measure keeps its old value.
ac dec 20 1 10g
foreach k 1 2 3 4 5
  let adb = db((v(xb{$k}.outp) - v(xb{$k}.outn)) / (v(xb{$k}.gip) - v(xb{$k}.gin)))
  let gain_db = adb[0]
  let gbw = -1
  meas ac gbw when adb = 0 fall = last
  echo "int{$k}_gain_db = $&gain_db"
  echo "int{$k}_gbw = $&gbw"
end
rusage all
.endc
.end
