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

* ---------------------------------------------------------------- 200 kHz tone, 0.8 V peak differential
VTONE sp incm sin(0 0.4 200k)
ETONE sn incm sp incm -1

.options method=gear reltol=1e-3 itl4=60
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
