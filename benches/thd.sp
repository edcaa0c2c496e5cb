Parlad THD: 200 kHz tone at 1.6 Vpp differential output
* ============================================================================
* thd.sp: harmonic distortion at full output swing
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

* ---------------------------------------------------------------- 200 kHz tone
* The tone is read over 14 to 19 us, where the output has built up to about
* 0.92 of its steady swing. An input of 0.45 V peak a side brings the swing
* of that window to about 1.65 Vpp differential (printed as window_vpp, at
* least 1.6 Vpp by the project row thd_swing); the steady swing would be
* about 1.8 Vpp.
VTONE sp incm sin(0 0.45 200k)
ETONE sn incm sp incm -1

* KLU halves the factor and solve time of Sparse 1.3: 12% less CPU in a 2 us run at tt
.options method=gear reltol=1e-3 itl4=60 klu
.tran 2n 19.3u 0 5n uic

.control
save v(inp) v(inn) v(outp) v(outn) v(xdut.p1e) v(xdut.vcmi)
save v(xdut.xi1.sump) v(xdut.xi1.sumn) v(xdut.xi2.sump) v(xdut.xi2.sumn) v(xdut.xi3.sump) v(xdut.xi3.sumn)
save v(xdut.xi4.sump) v(xdut.xi4.sumn) v(xdut.xi5.sump) v(xdut.xi5.sumn)
run
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
wrdata thd.txt vid vod v(xdut.p1e)

* ---------------------------------------------------------------- summing-node common modes
* Read late in phi2 at the first sample that the THD reading uses (11.5 us,
* ten periods ahead of the window) and at the last such instant (19.25 us).
let first = mean(time lt 11.5u) * length(time)
let last = mean(time lt 19.25u) * length(time)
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
let cm_in_start_mv = 1000*vecmax(abs(in[0,4]))
let cm_in_mv = 1000*vecmax(abs(in[5,9]))
echo "cm_in_start_mv = $&cm_in_start_mv"
echo "cm_in_mv = $&cm_in_mv"
rusage all
.endc
.end
