Parlad response: multitone transient of the whole filter
* ============================================================================
* response.sp: multitone response, gain, attenuation and power
* ============================================================================
.include circuits/tgate.spice
.include circuits/ota.spice
.include circuits/cmfb.spice
.include circuits/clkgen.spice
.include circuits/bias.spice
.include circuits/lvlshift.spice
.include circuits/trimcap.spice
.include circuits/int1.spice
.include circuits/int2.spice
.include circuits/int3.spice
.include circuits/int4.spice
.include circuits/int5.spice
.include circuits/parlad.spice

.param vdd=3.3 vddd=1.2 code=15
.include benches/harness.inc

* ---------------------------------------------------------------- multitone, 20 mV a tone a side
* Eleven tones across the band, with spread phases, excite the fit.
.param amp=20m
VT1  sp  t1  sin(0 {amp} 100k  0 0 0)
VT2  t1  t2  sin(0 {amp} 125k  0 0 33)
VT3  t2  t3  sin(0 {amp} 150k  0 0 131)
VT4  t3  t4  sin(0 {amp} 175k  0 0 295)
VT5  t4  t5  sin(0 {amp} 200k  0 0 164)
VT6  t5  t6  sin(0 {amp} 225k  0 0 98)
VT7  t6  t7  sin(0 {amp} 250k  0 0 98)
VT8  t7  t8  sin(0 {amp} 275k  0 0 164)
VT9  t8  t9  sin(0 {amp} 300k  0 0 295)
VT10 t9  t10 sin(0 {amp} 350k  0 0 131)
VT11 t10 incm sin(0 {amp} 400k 0 0 33)
EN   sn  incm sp incm -1

* KLU halves the factor and solve time of Sparse 1.3: 12% less CPU in a 2 us run at tt
.options method=gear reltol=1e-3 itl4=60 klu
.tran 2n 23.6u 0 5n uic

.control
save v(inp) v(inn) v(outp) v(outn) v(xdut.p1e) i(vdd) i(vddd) v(vdd) v(xdut.vcm) v(xdut.vcmi)
save v(xdut.v1p) v(xdut.v1n) v(xdut.vxp) v(xdut.vxn) v(xdut.i1p) v(xdut.i1n) v(xdut.i2p) v(xdut.i2n)
save v(xdut.xi1.sump) v(xdut.xi1.sumn) v(xdut.xi2.sump) v(xdut.xi2.sumn) v(xdut.xi3.sump) v(xdut.xi3.sumn)
save v(xdut.xi4.sump) v(xdut.xi4.sumn) v(xdut.xi5.sump) v(xdut.xi5.sumn)
run
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
wrdata response.txt vid vod v(xdut.p1e) i(vdd) i(vddd)

* ---------------------------------------------------------------- common modes
* Read late in phi2, when every summing node has settled: at the start of
* the fitted record (5.5 us) and at the last such instant (23.45 us).
* Outputs are held to VDD/2 and summing nodes to vcmi, so a shift of VCM
* itself shows in cm_out_mv as well as in vcm_shift_mv.
let half = v(vdd)[length(time) - 1] / 2
let first = mean(time lt 5.5u) * length(time)
let last = mean(time lt 23.45u) * length(time)
let out = vector(5)
let out[0] = (v(xdut.v1p)[last] + v(xdut.v1n)[last])/2 - half
let out[1] = (v(xdut.vxp)[last] + v(xdut.vxn)[last])/2 - half
let out[2] = (v(outp)[last] + v(outn)[last])/2 - half
let out[3] = (v(xdut.i1p)[last] + v(xdut.i1n)[last])/2 - half
let out[4] = (v(xdut.i2p)[last] + v(xdut.i2n)[last])/2 - half
let in = vector(10)
let k = 0
foreach at $&first $&last
  let ref = v(xdut.vcmi)[$at]
  let in[k]   = (v(xdut.xi1.sump)[$at] + v(xdut.xi1.sumn)[$at])/2 - ref
  let in[k+1] = (v(xdut.xi2.sump)[$at] + v(xdut.xi2.sumn)[$at])/2 - ref
  let in[k+2] = (v(xdut.xi3.sump)[$at] + v(xdut.xi3.sumn)[$at])/2 - ref
  let in[k+3] = (v(xdut.xi4.sump)[$at] + v(xdut.xi4.sumn)[$at])/2 - ref
  let in[k+4] = (v(xdut.xi5.sump)[$at] + v(xdut.xi5.sumn)[$at])/2 - ref
  let k = k + 5
end
let cm_out_mv = 1000*vecmax(abs(out))
let cm_in_start_mv = 1000*vecmax(abs(in[0,4]))
let cm_in_mv = 1000*vecmax(abs(in[5,9]))
echo "cm_out_mv = $&cm_out_mv"
echo "cm_in_start_mv = $&cm_in_start_mv"
let start_mv = 1000*in[0,4]
echo "int1 to int5 summing-node error at 5.5 us, mV: $&start_mv"
echo "cm_in_mv = $&cm_in_mv"

* ---------------------------------------------------------------- VCM and vcmi over the record
* The ripple is read where the plates sample it, late in each phase (110 ns
* and 230 ns into every period), so the spikes of the switch edges, which
* settle within the phase, are left out.
meas tran vcm_mean avg v(xdut.vcm) from=5.5u to=23.45u
let settled = vector(144)
let slot = 0
while slot < 72
  let late1 = mean(time lt (20n + (slot + 22)*250n + 110n)) * length(time)
  let late2 = mean(time lt (20n + (slot + 21)*250n + 230n)) * length(time)
  let settled[2*slot] = v(xdut.vcm)[late1]
  let settled[2*slot+1] = v(xdut.vcm)[late2]
  let slot = slot + 1
end
let vcm_shift_mv = 1000 * (vcm_mean - half)
let vcm_ripple_mv = 1000 * (vecmax(settled) - vecmin(settled))
let vcmi_v = v(xdut.vcmi)[last]
echo "vcm_shift_mv = $&vcm_shift_mv"
echo "vcm_ripple_mv = $&vcm_ripple_mv"
echo "vcmi_v = $&vcmi_v"
rusage all
.endc
.end
