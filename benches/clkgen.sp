clkgen bench: gaps, early lead, skew, window and supply current
* ============================================================================
* clkgen.sp: clock generator phases into the filter's line loads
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
* Device
* ----------------------------------------------------------------------------
XDUT clk p1 p1b p2 p2b p1e p1eb p2e p2eb vdd 0 clkgen

* ----------------------------------------------------------------------------
* Line loads of the filter
* ----------------------------------------------------------------------------
* Every switch is a tgate with wp = 2 wn. Its clk line drives the main NMOS
* and the PMOS dummy (wp/2 = wn), its clkb line the main PMOS and the NMOS
* dummy (wn/2), so a complement line carries about 20% more gate. Summed
* wn of the switches on each pair of lines:
*
*   block      p1/p1b  p2/p2b  p1e/p1eb  p2e/p2eb   um
*   INT1         24      24       22        22
*   INT2         20      20       18        18
*   INT3         81      81       79        79
*   INT4         14      14       12        12
*   INT5         24      24       22        22
*   total       163     163      153       153
*
* Each total includes its integrator's CMFB (four switches of wn 0.5u on
* p1/p1b and four on p2/p2b). The gates are the kit's devices, so their
* capacitance follows the channel as the line swings. Their channels sit
* at VDD/2 on the left-plate and CMFB lines and at vcmi on the early lines.
VLEFT  left  0 pwl(0 0 10n {vdd/2})
VRIGHT right 0 pwl(0 0 10n 1.2)

XGP1    left  p1   left  0   sg13_hv_nmos w=163u   l=0.45u ng=1   $ main NMOS, sum of wn
XGP1D   left  p1   left  vdd sg13_hv_pmos w=163u   l=0.4u  ng=1   $ PMOS dummies, sum of wp/2
XGP1B   left  p1b  left  vdd sg13_hv_pmos w=326u   l=0.4u  ng=1   $ main PMOS, sum of wp
XGP1BD  left  p1b  left  0   sg13_hv_nmos w=81.5u  l=0.45u ng=1   $ NMOS dummies, sum of wn/2
XGP2    left  p2   left  0   sg13_hv_nmos w=163u   l=0.45u ng=1   $ as p1
XGP2D   left  p2   left  vdd sg13_hv_pmos w=163u   l=0.4u  ng=1
XGP2B   left  p2b  left  vdd sg13_hv_pmos w=326u   l=0.4u  ng=1   $ as p1b
XGP2BD  left  p2b  left  0   sg13_hv_nmos w=81.5u  l=0.45u ng=1
XGP1E   right p1e  right 0   sg13_hv_nmos w=153u   l=0.45u ng=1   $ main NMOS, sum of wn
XGP1ED  right p1e  right vdd sg13_hv_pmos w=153u   l=0.4u  ng=1   $ PMOS dummies, sum of wp/2
XGP1EB  right p1eb right vdd sg13_hv_pmos w=306u   l=0.4u  ng=1   $ main PMOS, sum of wp
XGP1EBD right p1eb right 0   sg13_hv_nmos w=76.5u  l=0.45u ng=1   $ NMOS dummies, sum of wn/2
XGP2E   right p2e  right 0   sg13_hv_nmos w=153u   l=0.45u ng=1   $ as p1e
XGP2ED  right p2e  right vdd sg13_hv_pmos w=153u   l=0.4u  ng=1
XGP2EB  right p2eb right vdd sg13_hv_pmos w=306u   l=0.4u  ng=1   $ as p1eb
XGP2EBD right p2eb right 0   sg13_hv_nmos w=76.5u  l=0.45u ng=1

* wire
* 300 fF a line runs across the five integrators, and the drawn INT1 adds
* its own wiring, read from its extraction (all its capacitance on the line).
CWP1   p1   0 {300f + 141f}
CWP1B  p1b  0 {300f + 153f}
CWP2   p2   0 {300f + 155f}
CWP2B  p2b  0 {300f + 156f}
CWP1E  p1e  0 {300f + 146f}
CWP1EB p1eb 0 {300f + 147f}
CWP2E  p2e  0 {300f + 147f}
CWP2EB p2eb 0 {300f + 120f}

* every internal node of both phases, for the rail excursion
.save v(xdut.xphi1.start) v(xdut.xphi1.d1) v(xdut.xphi1.d2) v(xdut.xphi1.earlyb) v(xdut.xphi1.early) v(xdut.xphi1.charge)
.save v(xdut.xphi1.slow) v(xdut.xphi1.delayed) v(xdut.xphi1.lateb) v(xdut.xphi1.late) v(xdut.xphi1.earlyout) v(xdut.xphi1.xnor.mid)
.save v(xdut.xphi1.xlate.mid) v(xdut.xphi1.xq.mid) v(xdut.xphi1.xqe.mid) v(xdut.xphi1.xbuf.t1) v(xdut.xphi1.xbuf.c1) v(xdut.xphi1.xbuf.c2)
.save v(xdut.xphi1.xbufe.t1) v(xdut.xphi1.xbufe.c1) v(xdut.xphi1.xbufe.c2) v(xdut.xphi2.start) v(xdut.xphi2.d1) v(xdut.xphi2.d2)
.save v(xdut.xphi2.earlyb) v(xdut.xphi2.early) v(xdut.xphi2.charge) v(xdut.xphi2.slow) v(xdut.xphi2.delayed) v(xdut.xphi2.lateb)
.save v(xdut.xphi2.late) v(xdut.xphi2.earlyout) v(xdut.xphi2.xnor.mid) v(xdut.xphi2.xlate.mid) v(xdut.xphi2.xq.mid) v(xdut.xphi2.xqe.mid)
.save v(xdut.xphi2.xbuf.t1) v(xdut.xphi2.xbuf.c1) v(xdut.xphi2.xbuf.c2) v(xdut.xphi2.xbufe.t1) v(xdut.xphi2.xbufe.c1) v(xdut.xphi2.xbufe.c2)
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
* A switch is on while its true line is high or its complement line is
* low, so every pair of a phi1 line and a phi2 line that drive switches on
* one plate is judged: late against late and early against early.
let gap = vector(16)
let gap[0]  = p1_rise   - p2_fall
let gap[1]  = p1_rise   - p2b_rise
let gap[2]  = p1b_fall  - p2_fall
let gap[3]  = p1b_fall  - p2b_rise
let gap[4]  = p2_rise   - p1_fall
let gap[5]  = p2_rise   - p1b_rise
let gap[6]  = p2b_fall  - p1_fall
let gap[7]  = p2b_fall  - p1b_rise
let gap[8]  = p1e_rise  - p2e_fall
let gap[9]  = p1e_rise  - p2eb_rise
let gap[10] = p1eb_fall - p2e_fall
let gap[11] = p1eb_fall - p2eb_rise
let gap[12] = p2e_rise  - p1e_fall
let gap[13] = p2e_rise  - p1eb_rise
let gap[14] = p2eb_fall - p1e_fall
let gap[15] = p2eb_fall - p1eb_rise
set pairs = ( p2/p1 p2b/p1 p2/p1b p2b/p1b p1/p2 p1b/p2 p1/p2b p1b/p2b )
set pairs = ( $pairs p2e/p1e p2eb/p1e p2e/p1eb p2eb/p1eb p1e/p2e p1eb/p2e p1e/p2eb p1eb/p2eb )
let gap_min_ns = 1e9*vecmin(gap)
let gap_early_min_ns = 1e9*vecmin(gap[8,15])
let k = 0
set least = none
foreach pair $pairs
  if gap[k] = vecmin(gap)
    set least = $pair
  end
  let k = k + 1
end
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

* largest excursion of an internal node beyond either rail, after start-up
let rail = vector(84)
meas tran rmax0 max v(xdut.xphi1.start) from=290n
meas tran rmin0 min v(xdut.xphi1.start) from=290n
let rail[0] = rmax0 - vsupply
let rail[1] = -rmin0
meas tran rmax1 max v(xdut.xphi1.d1) from=290n
meas tran rmin1 min v(xdut.xphi1.d1) from=290n
let rail[2] = rmax1 - vsupply
let rail[3] = -rmin1
meas tran rmax2 max v(xdut.xphi1.d2) from=290n
meas tran rmin2 min v(xdut.xphi1.d2) from=290n
let rail[4] = rmax2 - vsupply
let rail[5] = -rmin2
meas tran rmax3 max v(xdut.xphi1.earlyb) from=290n
meas tran rmin3 min v(xdut.xphi1.earlyb) from=290n
let rail[6] = rmax3 - vsupply
let rail[7] = -rmin3
meas tran rmax4 max v(xdut.xphi1.early) from=290n
meas tran rmin4 min v(xdut.xphi1.early) from=290n
let rail[8] = rmax4 - vsupply
let rail[9] = -rmin4
meas tran rmax5 max v(xdut.xphi1.charge) from=290n
meas tran rmin5 min v(xdut.xphi1.charge) from=290n
let rail[10] = rmax5 - vsupply
let rail[11] = -rmin5
meas tran rmax6 max v(xdut.xphi1.slow) from=290n
meas tran rmin6 min v(xdut.xphi1.slow) from=290n
let rail[12] = rmax6 - vsupply
let rail[13] = -rmin6
meas tran rmax7 max v(xdut.xphi1.delayed) from=290n
meas tran rmin7 min v(xdut.xphi1.delayed) from=290n
let rail[14] = rmax7 - vsupply
let rail[15] = -rmin7
meas tran rmax8 max v(xdut.xphi1.lateb) from=290n
meas tran rmin8 min v(xdut.xphi1.lateb) from=290n
let rail[16] = rmax8 - vsupply
let rail[17] = -rmin8
meas tran rmax9 max v(xdut.xphi1.late) from=290n
meas tran rmin9 min v(xdut.xphi1.late) from=290n
let rail[18] = rmax9 - vsupply
let rail[19] = -rmin9
meas tran rmax10 max v(xdut.xphi1.earlyout) from=290n
meas tran rmin10 min v(xdut.xphi1.earlyout) from=290n
let rail[20] = rmax10 - vsupply
let rail[21] = -rmin10
meas tran rmax11 max v(xdut.xphi1.xnor.mid) from=290n
meas tran rmin11 min v(xdut.xphi1.xnor.mid) from=290n
let rail[22] = rmax11 - vsupply
let rail[23] = -rmin11
meas tran rmax12 max v(xdut.xphi1.xlate.mid) from=290n
meas tran rmin12 min v(xdut.xphi1.xlate.mid) from=290n
let rail[24] = rmax12 - vsupply
let rail[25] = -rmin12
meas tran rmax13 max v(xdut.xphi1.xq.mid) from=290n
meas tran rmin13 min v(xdut.xphi1.xq.mid) from=290n
let rail[26] = rmax13 - vsupply
let rail[27] = -rmin13
meas tran rmax14 max v(xdut.xphi1.xqe.mid) from=290n
meas tran rmin14 min v(xdut.xphi1.xqe.mid) from=290n
let rail[28] = rmax14 - vsupply
let rail[29] = -rmin14
meas tran rmax15 max v(xdut.xphi1.xbuf.t1) from=290n
meas tran rmin15 min v(xdut.xphi1.xbuf.t1) from=290n
let rail[30] = rmax15 - vsupply
let rail[31] = -rmin15
meas tran rmax16 max v(xdut.xphi1.xbuf.c1) from=290n
meas tran rmin16 min v(xdut.xphi1.xbuf.c1) from=290n
let rail[32] = rmax16 - vsupply
let rail[33] = -rmin16
meas tran rmax17 max v(xdut.xphi1.xbuf.c2) from=290n
meas tran rmin17 min v(xdut.xphi1.xbuf.c2) from=290n
let rail[34] = rmax17 - vsupply
let rail[35] = -rmin17
meas tran rmax18 max v(xdut.xphi1.xbufe.t1) from=290n
meas tran rmin18 min v(xdut.xphi1.xbufe.t1) from=290n
let rail[36] = rmax18 - vsupply
let rail[37] = -rmin18
meas tran rmax19 max v(xdut.xphi1.xbufe.c1) from=290n
meas tran rmin19 min v(xdut.xphi1.xbufe.c1) from=290n
let rail[38] = rmax19 - vsupply
let rail[39] = -rmin19
meas tran rmax20 max v(xdut.xphi1.xbufe.c2) from=290n
meas tran rmin20 min v(xdut.xphi1.xbufe.c2) from=290n
let rail[40] = rmax20 - vsupply
let rail[41] = -rmin20
meas tran rmax21 max v(xdut.xphi2.start) from=290n
meas tran rmin21 min v(xdut.xphi2.start) from=290n
let rail[42] = rmax21 - vsupply
let rail[43] = -rmin21
meas tran rmax22 max v(xdut.xphi2.d1) from=290n
meas tran rmin22 min v(xdut.xphi2.d1) from=290n
let rail[44] = rmax22 - vsupply
let rail[45] = -rmin22
meas tran rmax23 max v(xdut.xphi2.d2) from=290n
meas tran rmin23 min v(xdut.xphi2.d2) from=290n
let rail[46] = rmax23 - vsupply
let rail[47] = -rmin23
meas tran rmax24 max v(xdut.xphi2.earlyb) from=290n
meas tran rmin24 min v(xdut.xphi2.earlyb) from=290n
let rail[48] = rmax24 - vsupply
let rail[49] = -rmin24
meas tran rmax25 max v(xdut.xphi2.early) from=290n
meas tran rmin25 min v(xdut.xphi2.early) from=290n
let rail[50] = rmax25 - vsupply
let rail[51] = -rmin25
meas tran rmax26 max v(xdut.xphi2.charge) from=290n
meas tran rmin26 min v(xdut.xphi2.charge) from=290n
let rail[52] = rmax26 - vsupply
let rail[53] = -rmin26
meas tran rmax27 max v(xdut.xphi2.slow) from=290n
meas tran rmin27 min v(xdut.xphi2.slow) from=290n
let rail[54] = rmax27 - vsupply
let rail[55] = -rmin27
meas tran rmax28 max v(xdut.xphi2.delayed) from=290n
meas tran rmin28 min v(xdut.xphi2.delayed) from=290n
let rail[56] = rmax28 - vsupply
let rail[57] = -rmin28
meas tran rmax29 max v(xdut.xphi2.lateb) from=290n
meas tran rmin29 min v(xdut.xphi2.lateb) from=290n
let rail[58] = rmax29 - vsupply
let rail[59] = -rmin29
meas tran rmax30 max v(xdut.xphi2.late) from=290n
meas tran rmin30 min v(xdut.xphi2.late) from=290n
let rail[60] = rmax30 - vsupply
let rail[61] = -rmin30
meas tran rmax31 max v(xdut.xphi2.earlyout) from=290n
meas tran rmin31 min v(xdut.xphi2.earlyout) from=290n
let rail[62] = rmax31 - vsupply
let rail[63] = -rmin31
meas tran rmax32 max v(xdut.xphi2.xnor.mid) from=290n
meas tran rmin32 min v(xdut.xphi2.xnor.mid) from=290n
let rail[64] = rmax32 - vsupply
let rail[65] = -rmin32
meas tran rmax33 max v(xdut.xphi2.xlate.mid) from=290n
meas tran rmin33 min v(xdut.xphi2.xlate.mid) from=290n
let rail[66] = rmax33 - vsupply
let rail[67] = -rmin33
meas tran rmax34 max v(xdut.xphi2.xq.mid) from=290n
meas tran rmin34 min v(xdut.xphi2.xq.mid) from=290n
let rail[68] = rmax34 - vsupply
let rail[69] = -rmin34
meas tran rmax35 max v(xdut.xphi2.xqe.mid) from=290n
meas tran rmin35 min v(xdut.xphi2.xqe.mid) from=290n
let rail[70] = rmax35 - vsupply
let rail[71] = -rmin35
meas tran rmax36 max v(xdut.xphi2.xbuf.t1) from=290n
meas tran rmin36 min v(xdut.xphi2.xbuf.t1) from=290n
let rail[72] = rmax36 - vsupply
let rail[73] = -rmin36
meas tran rmax37 max v(xdut.xphi2.xbuf.c1) from=290n
meas tran rmin37 min v(xdut.xphi2.xbuf.c1) from=290n
let rail[74] = rmax37 - vsupply
let rail[75] = -rmin37
meas tran rmax38 max v(xdut.xphi2.xbuf.c2) from=290n
meas tran rmin38 min v(xdut.xphi2.xbuf.c2) from=290n
let rail[76] = rmax38 - vsupply
let rail[77] = -rmin38
meas tran rmax39 max v(xdut.xphi2.xbufe.t1) from=290n
meas tran rmin39 min v(xdut.xphi2.xbufe.t1) from=290n
let rail[78] = rmax39 - vsupply
let rail[79] = -rmin39
meas tran rmax40 max v(xdut.xphi2.xbufe.c1) from=290n
meas tran rmin40 min v(xdut.xphi2.xbufe.c1) from=290n
let rail[80] = rmax40 - vsupply
let rail[81] = -rmin40
meas tran rmax41 max v(xdut.xphi2.xbufe.c2) from=290n
meas tran rmin41 min v(xdut.xphi2.xbufe.c2) from=290n
let rail[82] = rmax41 - vsupply
let rail[83] = -rmin41
let rail_mv = 1000*vecmax(rail)

echo "gap_min_ns = $&gap_min_ns"
echo "least gap from $least (off/on)"
echo "gap_early_min_ns = $&gap_early_min_ns"
echo "early_lead_min_ns = $&early_lead_min_ns"
echo "early_lead_max_ns = $&early_lead_max_ns"
echo "early_rise_ns = $&early_rise_ns"
echo "skew_max_ns = $&skew_max_ns"
echo "window_min_ns = $&window_min_ns"
echo "edge_max_ns = $&edge_max_ns"
echo "idd_ua = $&idd_ua"
echo "rail_mv = $&rail_mv"
.endc
.end
