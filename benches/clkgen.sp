clkgen bench: gaps, early lead, skew, window and supply current
* ============================================================================
* clkgen.sp: clock generator phases into 2 pF switch loads
* ============================================================================
.param vdd=3.3
.include circuits/clkgen.spice
.option method=gear reltol=1e-3

* ----------------------------------------------------------------------------
* Supply and clock
* ----------------------------------------------------------------------------
* The supply ramps up from zero with the clock low, which sets phi2 high
* and phi1 low. The operating point of the gate chains fails at ss_cold.
VDD    vdd    0  pwl(0 0 10n {vdd})
VCLK   source 0  pulse(0 {vdd} 50n 1n 1n 124n 250n)
RCLK   source clk 50

* ----------------------------------------------------------------------------
* Device and loads
* ----------------------------------------------------------------------------
XDUT clk p1 p1b p2 p2b p1e p1eb p2e p2eb vdd 0 clkgen

* switch gates of one phase line
CP1   p1   0 2p
CP1B  p1b  0 2p
CP2   p2   0 2p
CP2B  p2b  0 2p
CP1E  p1e  0 2p
CP1EB p1eb 0 2p
CP2E  p2e  0 2p
CP2EB p2eb 0 2p

.save v(vdd) v(clk) v(p1) v(p1b) v(p2) v(p2b) v(p1e) v(p1eb) v(p2e) v(p2eb) i(VDD)

.control
tran 20p 600n uic

* Measure the phi2 to phi1 change after the clock rises at 300 ns and the
* phi1 to phi2 change after it falls at 425 ns. The second high time of
* phi2 ends after 550 ns.
let vsupply = v(vdd)[length(v(vdd))-1]
let vmid = 0.5*vsupply
let vtop = 0.9*vsupply
let vbot = 0.1*vsupply

* phi2 to phi1
meas tran p2_fall   when v(p2)=$&vmid   fall=1 td=290n
meas tran p2e_fall  when v(p2e)=$&vmid  fall=1 td=290n
meas tran p2b_rise  when v(p2b)=$&vmid  rise=1 td=290n
meas tran p2eb_rise when v(p2eb)=$&vmid rise=1 td=290n
meas tran p1_rise   when v(p1)=$&vmid   rise=1 td=290n
meas tran p1e_rise  when v(p1e)=$&vmid  rise=1 td=290n
meas tran p1b_fall  when v(p1b)=$&vmid  fall=1 td=290n
meas tran p1eb_fall when v(p1eb)=$&vmid fall=1 td=290n

* phi1 to phi2
meas tran p1_fall   when v(p1)=$&vmid   fall=1 td=415n
meas tran p1e_fall  when v(p1e)=$&vmid  fall=1 td=415n
meas tran p1b_rise  when v(p1b)=$&vmid  rise=1 td=415n
meas tran p1eb_rise when v(p1eb)=$&vmid rise=1 td=415n
meas tran p2_rise   when v(p2)=$&vmid   rise=1 td=415n
meas tran p2e_rise  when v(p2e)=$&vmid  rise=1 td=415n
meas tran p2b_fall  when v(p2b)=$&vmid  fall=1 td=415n
meas tran p2eb_fall when v(p2eb)=$&vmid fall=1 td=415n

* high time above 90%
meas tran p1_top_on   when v(p1)=$&vtop  rise=1 td=290n
meas tran p1_top_off  when v(p1)=$&vtop  fall=1 td=290n
meas tran p1e_top_on  when v(p1e)=$&vtop rise=1 td=290n
meas tran p1e_top_off when v(p1e)=$&vtop fall=1 td=290n
meas tran p2_top_on   when v(p2)=$&vtop  rise=1 td=415n
meas tran p2_top_off  when v(p2)=$&vtop  fall=1 td=415n
meas tran p2e_top_on  when v(p2e)=$&vtop rise=1 td=415n
meas tran p2e_top_off when v(p2e)=$&vtop fall=1 td=415n

* output edges, 10 to 90%
meas tran p1_tr  trig v(p1)  val=$&vbot rise=1 td=290n targ v(p1)  val=$&vtop rise=1 td=290n
meas tran p1_tf  trig v(p1)  val=$&vtop fall=1 td=415n targ v(p1)  val=$&vbot fall=1 td=415n
meas tran p1b_tr trig v(p1b) val=$&vbot rise=1 td=415n targ v(p1b) val=$&vtop rise=1 td=415n
meas tran p1b_tf trig v(p1b) val=$&vtop fall=1 td=290n targ v(p1b) val=$&vbot fall=1 td=290n

* one whole period
meas tran idd_avg avg i(VDD) from=300n to=550n

* figures
let gap = vector(2)
let gap[0] = p1_rise - p2_fall
let gap[1] = p2_rise - p1_fall
let gap_min_ns = 1e9*vecmin(gap)
let gap_early = vector(2)
let gap_early[0] = p1e_rise - p2e_fall
let gap_early[1] = p2e_rise - p1e_fall
let gap_early_min_ns = 1e9*vecmin(gap_early)
let lead = vector(2)
let lead[0] = p1_fall - p1e_fall
let lead[1] = p2_fall - p2e_fall
let early_lead_min_ns = 1e9*vecmin(lead)
let early_lead_max_ns = 1e9*vecmax(lead)
let rise = vector(2)
let rise[0] = p1_rise - p1e_rise
let rise[1] = p2_rise - p2e_rise
let early_rise_ns = 1e9*vecmax(rise)
let skew = vector(8)
let skew[0] = abs(p1_rise - p1b_fall)
let skew[1] = abs(p1_fall - p1b_rise)
let skew[2] = abs(p2_rise - p2b_fall)
let skew[3] = abs(p2_fall - p2b_rise)
let skew[4] = abs(p1e_rise - p1eb_fall)
let skew[5] = abs(p1e_fall - p1eb_rise)
let skew[6] = abs(p2e_rise - p2eb_fall)
let skew[7] = abs(p2e_fall - p2eb_rise)
let skew_max_ns = 1e9*vecmax(skew)
let window = vector(4)
let window[0] = p1_top_off - p1_top_on
let window[1] = p1e_top_off - p1e_top_on
let window[2] = p2_top_off - p2_top_on
let window[3] = p2e_top_off - p2e_top_on
let window_min_ns = 1e9*vecmin(window)
let edge = vector(4)
let edge[0] = p1_tr
let edge[1] = p1_tf
let edge[2] = p1b_tr
let edge[3] = p1b_tf
let edge_max_ns = 1e9*vecmax(edge)
let idd_ua = -1e6*idd_avg

echo "gap_min_ns = $&gap_min_ns"
echo "gap_early_min_ns = $&gap_early_min_ns"
echo "early_lead_min_ns = $&early_lead_min_ns"
echo "early_lead_max_ns = $&early_lead_max_ns"
echo "early_rise_ns = $&early_rise_ns"
echo "skew_max_ns = $&skew_max_ns"
echo "window_min_ns = $&window_min_ns"
echo "edge_max_ns = $&edge_max_ns"
echo "idd_ua = $&idd_ua"
.endc
.end
