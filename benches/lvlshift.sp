lvlshift bench: output levels, delay and static supply current
* ============================================================================
* lvlshift.sp: level shifter driven at vddd levels
* ============================================================================
.param vdd=3.3
.param vddd=1.2
.include circuits/lvlshift.spice
.option method=gear reltol=1e-3

* ----------------------------------------------------------------------------
* Supplies and input
* ----------------------------------------------------------------------------
* Both supplies ramp up from zero with the input low, so the latch starts
* in a known state.
VDD    vdd    0  pwl(0 0 10n {vdd})
VDDD   vddd   0  pwl(0 0 10n {vddd})
VIN    source 0  pulse(0 {vddd} 200n 1n 1n 300n 1u)
RIN    source in 1k

* ----------------------------------------------------------------------------
* Device and load
* ----------------------------------------------------------------------------
XDUT in out vddd vdd 0 lvlshift

* gates of one trim-array switch
COUT   out    0  20f

.save v(in) v(out) v(vdd) v(vddd) i(VDD)

.control
tran 50p 1u uic

let vsupply = v(vdd)[length(v(vdd))-1]
let vlogic = v(vddd)[length(v(vddd))-1]
let vmid = 0.5*vsupply
let vinmid = 0.5*vlogic

* settled levels at the end of each half
meas tran out_low  find v(out) at=195n
meas tran out_high find v(out) at=495n
meas tran out_low2 find v(out) at=995n

* input at 200 ns (rise) and 500 ns (fall)
meas tran delay_up   trig v(in) val=$&vinmid rise=1 targ v(out) val=$&vmid rise=1
meas tran delay_down trig v(in) val=$&vinmid fall=1 targ v(out) val=$&vmid fall=1

* quiet supply current in both states
meas tran idd_low  avg i(VDD) from=100n to=195n
meas tran idd_high avg i(VDD) from=400n to=495n
meas tran idd_low2 avg i(VDD) from=800n to=995n

let low = vector(2)
let low[0] = out_low
let low[1] = out_low2
let out_low_v = vecmax(low)
let out_high_v = out_high
let delay = vector(2)
let delay[0] = delay_up
let delay[1] = delay_down
let delay_ns = 1e9*vecmax(delay)
let idd = vector(3)
let idd[0] = abs(idd_low)
let idd[1] = abs(idd_high)
let idd[2] = abs(idd_low2)
let idd_static_na = 1e9*vecmax(idd)

echo "out_low_v = $&out_low_v"
echo "out_high_v = $&out_high_v"
echo "delay_ns = $&delay_ns"
echo "idd_static_na = $&idd_static_na"
.endc
.end
