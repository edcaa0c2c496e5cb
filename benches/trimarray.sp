Parlad trim array: charge of the INT1 input branch for every code
* ============================================================================
* trimarray.sp: input-branch charge per code through the level shifters
* ============================================================================
.include circuits/tgate.spice
.include circuits/lvlshift.spice
.include circuits/trimcap.spice
.param vdd=3.3 vddd=1.2
.options method=gear reltol=1e-4

* The code counts up one step every 500 ns (two clock periods), driven at
* vddd levels into the level shifters. The input sits 0.5 V above VCM, so
* each branch moves 0.5 V times its capacitance once a period. The charge
* of the second period of each slot is taken. As in INT1, the summing
* nodes, the idle right plates and the idle bits sit at vcmi.
.param slot=500n period=250n unit=2.11u

* The bias block holds vcmi at 1.18 to 1.28 V over the corners (start-up
* bench). Its operating point does not converge beside the level-shifter
* latches, so the level is set here.
.param vcmi=1.2

* ---------------------------------------------------------------- supplies
VSUP   vdd    0 {vdd}
VLOGIC vddd   0 {vddd}
VREF   vcmsrc 0 {vdd/2}
RREF   vcmsrc vcm 10
VIN    insrc  0 {vdd/2 + 0.5}
RIN    insrc  inp 500
VREFI  vcmisrc 0 {vcmi}
RREFI  vcmisrc vcmi 10

* ---------------------------------------------------------------- phases, 4 MHz, non-overlapping
VP1    p1   0 pulse(0 {vdd} 5n   1n 1n 113n {period})
VP1B   p1b  0 pulse({vdd} 0 5n   1n 1n 113n {period})
VP1E   p1e  0 pulse(0 {vdd} 5n   1n 1n 110n {period})
VP1EB  p1eb 0 pulse({vdd} 0 5n   1n 1n 110n {period})
VP2    p2   0 pulse(0 {vdd} 130n 1n 1n 113n {period})
VP2B   p2b  0 pulse({vdd} 0 130n 1n 1n 113n {period})
VP2E   p2e  0 pulse(0 {vdd} 130n 1n 1n 110n {period})
VP2EB  p2eb 0 pulse({vdd} 0 130n 1n 1n 110n {period})

* ---------------------------------------------------------------- code at vddd levels
VB0    s0 0 pulse(0 {vddd} {slot}    1n 1n {slot-1n}    {2*slot})
VB1    s1 0 pulse(0 {vddd} {2*slot}  1n 1n {2*slot-1n}  {4*slot})
VB2    s2 0 pulse(0 {vddd} {4*slot}  1n 1n {4*slot-1n}  {8*slot})
VB3    s3 0 pulse(0 {vddd} {8*slot}  1n 1n {8*slot-1n}  {16*slot})
VB4    s4 0 pulse(0 {vddd} {16*slot} 1n 1n {16*slot-1n} {32*slot})
RB0    s0 code0 1k
RB1    s1 code1 1k
RB2    s2 code2 1k
RB3    s3 code3 1k
RB4    s4 code4 1k
XLS0   code0 c0 vddd vdd 0 lvlshift
XLS1   code1 c1 vddd vdd 0 lvlshift
XLS2   code2 c2 vddd vdd 0 lvlshift
XLS3   code3 c3 vddd vdd 0 lvlshift
XLS4   code4 c4 vddd vdd 0 lvlshift

* ---------------------------------------------------------------- direct term, transfers in phi1
XSAA   inp  la   p1  p1b  vdd 0 tgate wn=1u wp=2u
XSAB   vcm  la   p2  p2b  vdd 0 tgate wn=1u wp=2u
XTA    la   ra   c0 c1 c2 c3 c4 vcmi vdd 0 trimcap unit_w={unit}
XRAS   ra   suma p1e p1eb vdd 0 tgate wn=1u wp=2u
XRAV   ra   vcmi p2e p2eb vdd 0 tgate wn=1u wp=2u
VSUMA  suma vcmi 0

* ---------------------------------------------------------------- delayed term, samples in phi1, transfers in phi2
XSBA   inp  lb   p1  p1b  vdd 0 tgate wn=1u wp=2u
XSBB   vcm  lb   p2  p2b  vdd 0 tgate wn=1u wp=2u
XTB    lb   rb   c0 c1 c2 c3 c4 vcmi vdd 0 trimcap unit_w={unit}
XRBV   rb   vcmi p1e p1eb vdd 0 tgate wn=1u wp=2u
XRBS   rb   sumb p2e p2eb vdd 0 tgate wn=1u wp=2u
VSUMB  sumb vcmi 0

* ---------------------------------------------------------------- charge meters, 1 V reads 1 pC
FQA    0 qa VSUMA 1
CQA    qa 0 1p
RQA    qa 0 1e15
FQB    0 qb VSUMB 1
CQB    qb 0 1p
RQB    qb 0 1e15

.save v(vdd) v(qa) v(qb) v(c0) v(c1) v(c2) v(c3) v(c4)

.control
let slot = 500n
let period = 250n
* Start from rest (uic) so that every level-shifter latch resolves in the
* transient from a known state and not in a failed operating point.
tran 0.5n 16u 0 uic

* charge of the period that starts 250 ns into each slot
let q = vector(32)
let n = 0
while n < 32
  let first = mean(time lt (n*slot + period))*length(time) - 1
  let last = mean(time lt (n*slot + 2*period))*length(time) - 1
  let q[n] = abs(v(qa)[last] - v(qa)[first]) + abs(v(qb)[last] - v(qb)[first])
  let n = n + 1
end

let steps = vector(31)
let n = 0
while n < 31
  let steps[n] = 20*log10(q[n+1]/q[n])
  let n = n + 1
end

* shifter outputs in the code 31 slot and the code 0 slot, as a share of the rail
let high = mean(time lt (31*slot + 400n))*length(time) - 1
let low = mean(time lt 400n)*length(time) - 1
let hi = vector(5)
let lo = vector(5)
let hi[0] = v(c0)[high]
let hi[1] = v(c1)[high]
let hi[2] = v(c2)[high]
let hi[3] = v(c3)[high]
let hi[4] = v(c4)[high]
let lo[0] = v(c0)[low]
let lo[1] = v(c1)[low]
let lo[2] = v(c2)[low]
let lo[3] = v(c3)[low]
let lo[4] = v(c4)[low]
let shifter_high_pct = 100*vecmin(hi)/vecmax(v(vdd))
let shifter_low_pct = 100*vecmax(lo)/vecmax(v(vdd))

let span_low_db = 20*log10(q[0]/q[15])
let span_high_db = 20*log10(q[31]/q[15])
let step_max_db = vecmax(steps)
let step_min_db = vecmin(steps)
let q15_pc = q[15]
echo "span_low_db = $&span_low_db"
echo "span_high_db = $&span_high_db"
echo "step_max_db = $&step_max_db"
echo "step_min_db = $&step_min_db"
echo "q15_pc = $&q15_pc"
echo "shifter_high_pct = $&shifter_high_pct"
echo "shifter_low_pct = $&shifter_low_pct"
.endc
.end
