ota_tran: output common mode under the clocked SC CMFB, and slew, of one OTA
* ============================================================================
* ota_tran.sp: one OTA in capacitive feedback (as in ota_loop.sp: Cf from
* each output to the opposite input, Cin from the input to the drive, gain
* -Cin/Cf = -(1/beta - 1)) with its SC CMFB clocked at 4 MHz, two transients:
*   1. a 200 kHz differential sine for 1.6 Vpp differential output, 20 us:
*      cm_err_mv = worst |(outp + outn)/2 - vcm| over 10..20 us,
*      cm_avg_mv = mean of (outp + outn)/2 - vcm over 15..20 us,
*      vod_pk_v  = peak differential output (checks the 0.8 V amplitude);
*   2. a differential input step, output -0.8 V to +0.8 V differential,
*      CMFB clocked, step in phi1: slew_vus = differential output slew rate
*      between 20 % and 80 % of the step.
* Known state at the start: phi1 active at t = 0, .ic on cmfb (vdd - 1.25 V,
* near the replica vbias at every corner) and on both outputs (vcm), so each
* Cs starts near vcm - vbias; the SC loop removes the rest within ~2 us.
* Bench boundary as in ota_loop.sp: ideal 10 uA into ibias, vdd {vdd},
* ideal vcm = vdd/2, vbias from the replica fed an ideal 10 uA.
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
* drive amplitude per side for 0.4 V per side at the output
.param amp={0.4/(1/beta-1)}

Vdd  vdd  0 {vdd}
Vddr vddr 0 {vdd}
Vcm  vcm  0 {vdd/2}
Iref 0 ibias 10u

* vbias replica (stands for the bias block): PMOS self-cascode fed 10 uA
XQA  vq    vbias vddr vddr sg13_hv_pmos w=2u  l=1u
XQB  vbias vbias vq   vddr sg13_hv_pmos w=40u l=0.4u
Ivb  vbias 0 10u

XOTA inp inn outp outn cmfb ibias vdd 0 ota itail={itail}
Cfp outn inp {cf}
Rfp outn inp 1T
Cfn outp inn {cf}
Rfn outp inn 1T
Cip inp sp {cin}
Cin inn sn {cin}
Clp outp 0 {cload}
Cln outn 0 {cload}

* drive: vcm + step + sine on one side, mirrored on the other
Vstp stp vcm PULSE(0 0 1u 1n 1n 10u 20u)
Vstn stn vcm PULSE(0 0 1u 1n 1n 10u 20u)
Vsp  sp  stp SIN(0 {amp} 200k)
Vsn  sn  stn SIN(0 {-amp} 200k)

* SC CMFB clocked at 4 MHz, phi1 first, about 3 ns between phases
XCM outp outn cmfb vcm vbias p1 p1b p2 p2b vdd 0 cmfb cs={cmcs} cr={cmcr}
Vp1 p1 0 PULSE({vdd} 0 122n 1n 1n 126n 250n)
Vp2 p2 0 PULSE(0 {vdd} 126n 1n 1n 119n 250n)
Bp1b p1b 0 v = v(vdd) - v(p1)
Bp2b p2b 0 v = v(vdd) - v(p2)

.ic v(cmfb)={vdd-1.25} v(outp)={vdd/2} v(outn)={vdd/2}
.options method=gear reltol=1e-4

.control
set noaskquit
save outp outn vcm
* ---- 1: sine, common mode held by the SC CMFB
tran 0.2n 20u
let cm = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1000
let vod = v(outp) - v(outn)
meas tran cmhi max cm from=10u to=20u > /dev/null
meas tran cmlo min cm from=10u to=20u > /dev/null
meas tran cmav avg cm from=15u to=20u > /dev/null
meas tran vodhi max vod from=10u to=20u > /dev/null
let cmerr = abs(cmhi)
if abs(cmlo) gt abs(cmhi)
  let cmerr = abs(cmlo)
end
set cmerr = $&cmerr
set cmav = $&cmav
set vodpk = $&vodhi
* ---- 2: differential step, slew
let a = @vsp[sin]
let stp = a[1]
alter @vsp[sin] = [ 0 0 200k ]
alter @vsn[sin] = [ 0 0 200k ]
let s1 = -stp
let s2 = stp
alter @vstp[pulse] = [ $&s1 $&s2 1u 1n 1n 10u 20u ]
let s1 = stp
let s2 = -stp
alter @vstn[pulse] = [ $&s1 $&s2 1u 1n 1n 10u 20u ]
tran 0.05n 2u
let vod = v(outp) - v(outn)
meas tran v0 avg vod from=0.8u to=0.99u > /dev/null
meas tran v1 avg vod from=1.8u to=1.99u > /dev/null
let lo = v0 + 0.2 * (v1 - v0)
let hi = v0 + 0.8 * (v1 - v0)
meas tran t20 when vod = $&lo cross = 1 from = 1u > /dev/null
meas tran t80 when vod = $&hi cross = 1 from = 1u > /dev/null
let sr = abs(0.6 * (v1 - v0) / (t80 - t20)) / 1e6
echo cm_err_mv = $cmerr
echo cm_avg_mv = $cmav
echo vod_pk_v = $vodpk
echo slew_vus = $&sr
.endc
.end
