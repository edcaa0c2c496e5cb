* ============================================================================
* harness.inc: supplies, clock, trim code and load of the filter
* ============================================================================
* Expects .param code and the input nodes sp and sn (source side).

* ---------------------------------------------------------------- supplies
* The run starts with every capacitor empty (uic), so the reference, VCM
* and every common-mode loop start up inside the run. The supplies rise in
* 20 ns, ahead of the first clock edge: a step at time zero stops the run at
* its first point at 85 C and 3.45 V or more.
VDD    vdd   0 pwl(0 0 20n {vdd})
VDDD   vddd  0 pwl(0 0 20n {vddd})
VINCM  incm  0 pwl(0 0 20n {vdd/2})

* ---------------------------------------------------------------- clock, 4 MHz, 500 ohm and a pad
VCLK   clks  0 pulse(0 {vdd} 20n 1n 1n 124n 250n)
RCLK   clks  clk 500
CCLK   clk   0   200f

* ---------------------------------------------------------------- trim code at vddd levels, 1 kohm and a wire
VCODE0 cs0   0 {vddd*(code - 2*floor(code/2))}
VCODE1 cs1   0 {vddd*(floor(code/2) - 2*floor(code/4))}
VCODE2 cs2   0 {vddd*(floor(code/4) - 2*floor(code/8))}
VCODE3 cs3   0 {vddd*(floor(code/8) - 2*floor(code/16))}
VCODE4 cs4   0 {vddd*(floor(code/16) - 2*floor(code/32))}
RCODE0 cs0   code0 1k
RCODE1 cs1   code1 1k
RCODE2 cs2   code2 1k
RCODE3 cs3   code3 1k
RCODE4 cs4   code4 1k

* Wire from the register to each level shifter
CCODE0 code0 0   100f
CCODE1 code1 0   100f
CCODE2 code2 0   100f
CCODE3 code3 0   100f
CCODE4 code4 0   100f

* ---------------------------------------------------------------- input source resistance
RSP    sp    inp   500
RSN    sn    inn   500

* ---------------------------------------------------------------- filter
XDUT   inp inn outp outn clk code0 code1 code2 code3 code4 vdd vddd 0 parlad

* ---------------------------------------------------------------- next stage, 1 pF sampling capacitor a side
XLOADP outp  0 cap_cmim w=25.77u l=25.77u
XLOADN outn  0 cap_cmim w=25.77u l=25.77u
