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
VSUP  supply 0      pwl(0 0 {tramp} {vdd})
RSUP  supply vdd    1

* ----------------------------------------------------------------------------
* Reference and its loads
* ----------------------------------------------------------------------------
XBIAS ibias1 ibias2 ibias3 ibias4 ibias5 vcm vbias vdd 0 bias

VPROBE ibias1 diode1 0
XL1   diode1 diode1 0 0 sg13_hv_nmos w=10u l=1u
XL2   ibias2 ibias2 0 0 sg13_hv_nmos w=10u l=1u
XL3   ibias3 ibias3 0 0 sg13_hv_nmos w=10u l=1u
XL4   ibias4 ibias4 0 0 sg13_hv_nmos w=10u l=1u
XL5   ibias5 ibias5 0 0 sg13_hv_nmos w=10u l=1u

* VCM packet
* A 1 V edge on 100 fF puts 0.1 pC on VCM, once, 30 us after the ramp.
.param tpacket={tramp+30u}
VPKT  kick   0      pwl(0 0 {tpacket} 0 {tpacket+5n} 1)
RPKT  kick   plate  1k
XCPKT plate  vcm    cap_cmim w=8.12u l=8.12u

.save i(vprobe) i(vsup) v(vcm) v(vbias) v(xbias.start)
.save @n.xbias.xms1.nsg13_hv_pmos[ids] @n.xbias.xms2.nsg13_hv_nmos[ids]

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
.control
tran 20n 52u uic
meas tran m_iref find i(vprobe) at=51u
meas tran m_vcm0 find v(vcm) at=30.9u
meas tran m_vcm1 max v(vcm) from=31u to=32u
let iref_1us_ua = 1e6*m_iref
let vcm_step_mv = 1e3*(m_vcm1-m_vcm0)
echo "iref_1us_ua = $&iref_1us_ua"
echo "vcm_step_mv = $&vcm_step_mv"

alterparam tramp=1m
reset
tran 1u 1.052m uic
meas tran m_iref find i(vprobe) at=1.05m
meas tran m_vcm find v(vcm) at=1.02m
meas tran m_idd find i(vsup) at=1.02m
meas tran m_vbias find v(vbias) at=1.02m
meas tran m_leak find @n.xbias.xms1.nsg13_hv_pmos[ids] at=1.02m
meas tran m_inject find @n.xbias.xms2.nsg13_hv_nmos[ids] at=1.02m
let iref_1ms_ua = 1e6*m_iref
let vcm_v = m_vcm
let idd_ua = -1e6*m_idd
let vbias_v = m_vbias
let start_leak_ua = 1e6*abs(m_leak)
let start_inject_na = 1e9*abs(m_inject)

echo "iref_1ms_ua = $&iref_1ms_ua"
echo "vcm_v = $&vcm_v"
echo "vbias_v = $&vbias_v"
echo "idd_ua = $&idd_ua"
echo "start_leak_ua = $&start_leak_ua"
echo "start_inject_na = $&start_inject_na"
.endc

.end
