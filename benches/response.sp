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
* Tones on the 25 kHz grid of the 40 us window, with spread phases.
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

.options method=gear reltol=1e-3
.tran 2n 90.3u 0 5n uic

.control
save v(inp) v(inn) v(outp) v(outn) v(xdut.p1e) i(vdd) i(vddd)
run
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
wrdata response.txt vid vod v(xdut.p1e) i(vdd) i(vddd)
rusage totaltime
.endc
.end
