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
save v(inp) v(inn) v(outp) v(outn) v(xdut.p1e)
run
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
wrdata thd.txt vid vod v(xdut.p1e)
rusage all
.endc
.end
