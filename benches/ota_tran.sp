ota_tran: output common mode under the clocked SC CMFB, VCM load and slew of one OTA
* ============================================================================
* ota_tran.sp: clocked common-mode loop, VCM shift and slew of one OTA
* ============================================================================
* The OTA sits in capacitive feedback as in ota_loop.sp (gain -(1/beta - 1))
* and is biased by the bias block. Its own CMFB is clocked at 4 MHz, and four
* more CMFBs hang on the same outputs, each with its cmfb node on the gate
* capacitance of an OTA, so that VCM carries the packets of all five.
.include circuits/tgate.spice
.include circuits/cmfb.spice
.include circuits/ota.spice
.include circuits/bias.spice

* ---------------------------------------------------------------- network
.param itail=220u
.param scl={itail/100u}
.param beta=0.4
.param cleff={3p*scl}
.param cf={1p*scl}
.param cin={cf*(1/beta-1)}
.param cload={cleff-cf*(1-beta)}
.param cmcs=400f
.param cmcr=100f
.param amp={0.4/(1/beta-1)}

* ---------------------------------------------------------------- supplies and bias
Vdd   vdd  0 {vdd}
XBIAS ibias ib2 ib3 ib4 ib5 vcm vcmi vbias vrn vrp vbp vdd 0 bias
XL2   ib2 ib2 0 0 sg13_hv_nmos w=12u l=2u ng=2
XL3   ib3 ib3 0 0 sg13_hv_nmos w=12u l=2u ng=2
XL4   ib4 ib4 0 0 sg13_hv_nmos w=12u l=2u ng=2
XL5   ib5 ib5 0 0 sg13_hv_nmos w=12u l=2u ng=2

* ---------------------------------------------------------------- OTA and feedback
XOTA inp inn outp outn cmfb ibias vrn vrp vbp vdd 0 ota itail={itail}
Cfp  outn inp {cf}
Cfn  outp inn {cf}
Erp  dcp  0   vol='v(vcmi) + v(outn) - v(vcm)'
Rfp  dcp  inp 1G
Ern  dcn  0   vol='v(vcmi) + v(outp) - v(vcm)'
Rfn  dcn  inn 1G
Cip  inp  sp {cin}
Cin  inn  sn {cin}
Clp  outp 0 {cload}
Cln  outn 0 {cload}

* ---------------------------------------------------------------- drive
* The summing nodes return to vcmi as in ota_loop.sp, and the left plates
* of Cin sit at vcm, as they do in the filter.
.csparam amp={amp}
Vstp sgp  vcm  PULSE(0 0 1u 1n 1n 10u 20u)
Vstn sgn  vcm  PULSE(0 0 1u 1n 1n 10u 20u)
Vsp  sp   sgp  SIN(0 {amp} 200k)
Vsn  sn   sgn  SIN(0 {-amp} 200k)

* ---------------------------------------------------------------- CMFBs, 4 MHz, phi1 first, 3 ns gaps
XCM  outp outn cmfb vcm vbias p1 p1b p2 p2b vdd 0 cmfb cs={cmcs} cr={cmcr}
XCM2 outp outn cm2  vcm vbias p1 p1b p2 p2b vdd 0 cmfb cs={cmcs} cr={cmcr}
XCM3 outp outn cm3  vcm vbias p1 p1b p2 p2b vdd 0 cmfb cs={cmcs} cr={cmcr}
XCM4 outp outn cm4  vcm vbias p1 p1b p2 p2b vdd 0 cmfb cs={cmcs} cr={cmcr}
XCM5 outp outn cm5  vcm vbias p1 p1b p2 p2b vdd 0 cmfb cs={cmcs} cr={cmcr}
Cg2  cm2  vdd 0.5p
Cg3  cm3  vdd 0.5p
Cg4  cm4  vdd 0.5p
Cg5  cm5  vdd 0.5p
Vp1  p1  0 PULSE({vdd} 0 122n 1n 1n 126n 250n)
Vp2  p2  0 PULSE(0 {vdd} 126n 1n 1n 119n 250n)
Vp1b p1b 0 PULSE(0 {vdd} 122n 1n 1n 126n 250n)
Vp2b p2b 0 PULSE({vdd} 0 126n 1n 1n 119n 250n)

* ---------------------------------------------------------------- known state
* The cmfb nodes have no DC path. For the operating point each is fed
* vbias + (output CM - vcm) through 1 Gohm, the CMFB's steady state, so the
* transient starts with every Cs and Cr at its charge. Over the run that
* path moves no more than a nA. Inductors of 1 GH in its place stopped the
* transient with a timestep too small in the bias block.
Ecs  cms  0 vol='v(vbias) + (v(outp) + v(outn))/2 - v(vcm)'
Rcs1 cms  cmfb 1G
Rcs2 cms  cm2  1G
Rcs3 cms  cm3  1G
Rcs4 cms  cm4  1G
Rcs5 cms  cm5  1G
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xota.xc.tail)=0.4 v(xota.xc.d1)=0.7 v(xota.xc.d2)=0.7
.options method=gear reltol=1e-4

.control
set noaskquit
save outp outn vcm vcmi vdd vbias cmfb
* ---- 1: sine, common mode held by the SC CMFB
tran 0.5n 15u
let cm = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1000
let vod = v(outp) - v(outn)
let shift = (v(vcm) - v(vdd) / 2) * 1000
meas tran cmhi max cm from=5u to=15u
meas tran cmlo min cm from=5u to=15u
meas tran cmav avg cm from=10u to=15u
meas tran vodhi max vod from=5u to=15u
meas tran vcmav avg shift from=10u to=15u
meas tran vcmhi max shift from=5u to=15u
meas tran vcmlo min shift from=5u to=15u
let cmerr = abs(cmhi)
if abs(cmlo) gt abs(cmhi)
  let cmerr = abs(cmlo)
end
let vcmr = vcmhi - vcmlo
echo "cm_err_mv = $&cmerr"
echo "cm_avg_mv = $&cmav"
echo "vod_pk_v = $&vodhi"
echo "vcm_shift_mv = $&vcmav"
echo "vcm_ripple_mv = $&vcmr"

* ---- 2: differential step from -0.8 V to +0.8 V, slew
alter @vsp[sin] = [ 0 0 200k ]
alter @vsn[sin] = [ 0 0 200k ]
let s1 = -amp
let s2 = amp
alter @vstp[pulse] = [ $&s1 $&s2 1u 1n 1n 10u 20u ]
alter @vstn[pulse] = [ $&s2 $&s1 1u 1n 1n 10u 20u ]
tran 0.1n 2u
let vod = v(outp) - v(outn)
meas tran v0 avg vod from=0.8u to=0.99u
meas tran v1 avg vod from=1.8u to=1.99u
let lo = v0 + 0.2 * (v1 - v0)
let hi = v0 + 0.8 * (v1 - v0)
meas tran t20 when vod = $&lo cross = 1 from = 1u
meas tran t80 when vod = $&hi cross = 1 from = 1u
let sr = abs(0.6 * (v1 - v0) / (t80 - t20)) / 1e6
echo "slew_vus = $&sr"
.endc
.end
