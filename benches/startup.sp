Parlad bias start-up from zero supply
* ============================================================================
* startup.sp: reference start-up with 1 us and 1 ms supply ramps
* ============================================================================
.param vdd=3.3
.include circuits/bias.spice
.option method=gear reltol=1e-3

* ----------------------------------------------------------------------------
* Supply ramp
* ----------------------------------------------------------------------------
.param tramp=1u
VSUP  ramp   0      pwl(0 0 {tramp} {vdd})
VHOLD supply ramp   dc 0
RSUP  supply vdd    1

* ----------------------------------------------------------------------------
* Reference and its loads
* ----------------------------------------------------------------------------
* Each 10 uA output drives a diode like an OTA's own.
XBIAS ibias1 ibias2 ibias3 ibias4 ibias5 vcm vcmi vbias vrn vrp vbp vdd 0 bias

VPROBE ibias1 diode1 0
XL1   diode1 diode1 0 0 sg13_hv_nmos w=12u l=2u ng=2
XL2   ibias2 ibias2 0 0 sg13_hv_nmos w=12u l=2u ng=2
XL3   ibias3 ibias3 0 0 sg13_hv_nmos w=12u l=2u ng=2
XL4   ibias4 ibias4 0 0 sg13_hv_nmos w=12u l=2u ng=2
XL5   ibias5 ibias5 0 0 sg13_hv_nmos w=12u l=2u ng=2

* VCM packet
* A 1 V edge on 100 fF puts 0.1 pC on VCM, once, 30 us after the ramp.
.param tpacket={tramp+30u}
VPKT  kick   0      pwl(0 0 {tpacket} 0 {tpacket+5n} 1)
RPKT  kick   plate  1k
XCPKT plate  vcm    cap_cmim w=8.12u l=8.12u

* vcmi drive
* 100 uA is drawn from vcmi for 5 us and then forced into it for 5 us, once
* the 1 ms run has settled, as the right plates do at start-up.
.param tdrive={tramp+60u}
IVCMI vcmi   0      pwl(0 0 {tdrive} 0 {tdrive+10n} 100u {tdrive+5u} 100u {tdrive+5u+10n} -100u
+                       {tdrive+10u} -100u {tdrive+10u+10n} 0)

* VCM loop
* The error amplifier compares vcm with its divider vcmr. An AC current
* into vcmr gives the closed-loop response H = vcm/vcmr, and the loop gain
* is then T = H/(1 - H) = vcm/(vcmr - vcm).
IVCMR 0 xbias.vcmr dc 0 ac 1u

.save i(vprobe) i(vsup) v(supply) v(vdd) v(vcm) v(vcmi) v(vbias) v(vrn) v(vrp) v(vbp)
.save v(ibias1) v(ibias2) v(ibias3) v(ibias4) v(ibias5)
.save @n.xbias.xms1.nsg13_hv_pmos[ids] @n.xbias.xms2.nsg13_hv_nmos[ids]
.save v(xbias.ngate) v(xbias.pgate) v(xbias.ncasc) v(xbias.pcasc) v(xbias.nsrc1) v(xbias.nsrc2)
.save v(xbias.rdeg) v(xbias.psrc1) v(xbias.psrc2) v(xbias.start) v(xbias.pullup)
.save v(xbias.osrc1) v(xbias.osrc2) v(xbias.osrc3) v(xbias.osrc4) v(xbias.osrc5)
.save v(xbias.qsa) v(xbias.qga) v(xbias.qgr) v(xbias.qsb) v(xbias.qgc) v(xbias.qsc) v(xbias.qtail)
.save v(xbias.qsn) v(xbias.pcg) v(xbias.pds1) v(xbias.prd) v(xbias.pss1) v(xbias.pbs1)
.save v(xbias.vcmr) v(xbias.vcmset) v(xbias.veg) v(xbias.vet) v(xbias.ves1) v(xbias.ves2)
.save v(xbias.vga) v(xbias.vgc) v(xbias.vsa) v(xbias.vsc)

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
.control
set nodes = ( vcm vcmi vbias vrn vrp vbp ibias1 ibias2 ibias3 ibias4 ibias5 )
set inner = ( ngate pgate ncasc pcasc nsrc1 nsrc2 rdeg psrc1 psrc2 start pullup osrc1 osrc2 osrc3 )
set inner = ( $inner osrc4 osrc5 qsa qga qgr qsb qgc qsc qtail qsn pcg pds1 prd pss1 pbs1 )
set inner = ( $inner vcmr vcmset veg vet ves1 ves2 vga vgc vsa vsc )
let rail = 0

* ---- 1 us ramp
tran 20n 52u uic
meas tran m_iref find i(vprobe) at=51u
meas tran m_vcm0 find v(vcm) at=30.9u
meas tran m_vcm1 max v(vcm) from=31u to=32u
meas tran m_vcm_end find v(vcm) at=21u
meas tran m_vdd_end find v(vdd) at=21u
meas tran m_vcmi_end find v(vcmi) at=21u
let final = 0.9 * m_iref
meas tran m_t90 when i(vprobe) = $&final cross = 1
let top = v(supply)[length(v(supply)) - 1]
let low = 0.1 * top
let high = 0.9 * top
meas tran m_r10 when v(supply) = $&low cross = 1
meas tran m_r90 when v(supply) = $&high cross = 1
let ramp_1us_us = 1e6*(m_r90 - m_r10)/0.8
let iref_1us_ua = 1e6*m_iref
let vcm_step_mv = 1e3*(m_vcm1-m_vcm0)
let t90_1us_us = 1e6*m_t90
let vcm_error_1us_mv = 1e3*(m_vcm_end - m_vdd_end/2)
let vcmi_1us_v = m_vcmi_end
foreach n $nodes
  let above = 1e3*vecmax(v($n) - v(vdd))
  let below = -1e3*vecmin(v($n))
  let rail = rail + (above - rail)*(above gt rail)
  let rail = rail + (below - rail)*(below gt rail)
end
foreach n $inner
  let above = 1e3*vecmax(v(xbias.$n) - v(vdd))
  let below = -1e3*vecmin(v(xbias.$n))
  let rail = rail + (above - rail)*(above gt rail)
  let rail = rail + (below - rail)*(below gt rail)
end
set rail_1us = $&rail
echo "iref_1us_ua = $&iref_1us_ua"
echo "t90_1us_us = $&t90_1us_us"
echo "ramp_1us_us = $&ramp_1us_us"
echo "vcm_step_mv = $&vcm_step_mv"
echo "vcm_error_1us_mv = $&vcm_error_1us_mv"
echo "vcmi_1us_v = $&vcmi_1us_v"

* ---- 1 ms ramp, then the vcmi drive
alterparam tramp=1m
reset
tran 0.1u 1.08m uic
meas tran m_iref find i(vprobe) at=1.05m
meas tran m_vcm find v(vcm) at=1.02m
meas tran m_vdd_end find v(vdd) at=1.02m
meas tran m_vcmi_end find v(vcmi) at=1.02m
meas tran m_idd find i(vsup) at=1.02m
meas tran m_vbias find v(vbias) at=1.02m
meas tran m_leak find @n.xbias.xms1.nsg13_hv_pmos[ids] at=1.02m
* A failed measure keeps its old value, so a reference without its pull-down
* reads no injection instead of stopping the run.
let m_inject = 0
meas tran m_inject find @n.xbias.xms2.nsg13_hv_nmos[ids] at=1.02m
meas tran m_vcmi find v(vcmi) at=1.059m
meas tran m_sourced min v(vcmi) from=1.06m to=1.065m
meas tran m_sunk max v(vcmi) from=1.065m to=1.07m
let final = 0.9 * m_iref
meas tran m_t90 when i(vprobe) = $&final cross = 1
let top = v(supply)[length(v(supply)) - 1]
let low = 0.1 * top
let high = 0.9 * top
meas tran m_r10 when v(supply) = $&low cross = 1
meas tran m_r90 when v(supply) = $&high cross = 1
let ramp_1ms_us = 1e6*(m_r90 - m_r10)/0.8
let iref_1ms_ua = 1e6*m_iref
let vcm_v = m_vcm
let idd_ua = -1e6*m_idd
let vbias_v = m_vbias
let vcmi_v = m_vcmi
let vcmi_source_mv = 1e3*(m_vcmi - m_sourced)
let vcmi_sink_mv = 1e3*(m_sunk - m_vcmi)
let start_leak_ua = 1e6*abs(m_leak)
let start_inject_na = 1e9*abs(m_inject)
let t90_1ms_us = 1e6*m_t90
let vcm_error_1ms_mv = 1e3*(m_vcm - m_vdd_end/2)
let vcmi_1ms_v = m_vcmi_end
let rail = 0
foreach n $nodes
  let above = 1e3*vecmax(v($n) - v(vdd))
  let below = -1e3*vecmin(v($n))
  let rail = rail + (above - rail)*(above gt rail)
  let rail = rail + (below - rail)*(below gt rail)
end
foreach n $inner
  let above = 1e3*vecmax(v(xbias.$n) - v(vdd))
  let below = -1e3*vecmin(v(xbias.$n))
  let rail = rail + (above - rail)*(above gt rail)
  let rail = rail + (below - rail)*(below gt rail)
end
if $rail_1us gt rail
  let rail = $rail_1us
end
let rail_mv = rail

echo "iref_1ms_ua = $&iref_1ms_ua"
echo "t90_1ms_us = $&t90_1ms_us"
echo "ramp_1ms_us = $&ramp_1ms_us"
echo "vcm_v = $&vcm_v"
echo "vcm_error_1ms_mv = $&vcm_error_1ms_mv"
echo "vcmi_1ms_v = $&vcmi_1ms_v"
echo "vcmi_v = $&vcmi_v"
echo "vcmi_source_mv = $&vcmi_source_mv"
echo "vcmi_sink_mv = $&vcmi_sink_mv"
echo "vbias_v = $&vbias_v"
echo "idd_ua = $&idd_ua"
echo "start_leak_ua = $&start_leak_ua"
echo "start_inject_na = $&start_inject_na"
echo "rail_mv = $&rail_mv"

* ---- VCM loop at the settled supply
* The ramp source reads zero at the operating point, so the series source
* holds the supply. A reference that is not running voids the margin.
alter vhold dc = $&top
op
let iref_op = 1e6*i(vprobe)
set iref_op_ua = $&iref_op
ac dec 40 1 1g
let loop = v(vcm)/(v(xbias.vcmr) - v(vcm))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let m_loop_fc = -1
let m_loop_phc = 0
meas ac m_loop_fc when loop_db = 0 fall = last
meas ac m_loop_phc find loop_deg at = $&m_loop_fc
let vcm_loop_pm_deg = -999
if m_loop_fc gt 0
  if $iref_op_ua gt 5
    let vcm_loop_pm_deg = 180 + m_loop_phc
  end
end
let vcm_loop_fc_khz = m_loop_fc/1e3
let vcm_loop_dc_db = loop_db[0]
echo "iref_op_ua = $iref_op_ua"
echo "vcm_loop_dc_db = $&vcm_loop_dc_db"
echo "vcm_loop_fc_khz = $&vcm_loop_fc_khz"
echo "vcm_loop_pm_deg = $&vcm_loop_pm_deg"
.endc

.end
