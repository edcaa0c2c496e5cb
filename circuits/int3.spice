* ============================================================================
* int3.spice: backward Euler integrator INT3 of the filter
* ============================================================================
* Typed out by parlad/netlist.py from the counts of parlad/design.py;
* edit the generator, not this file. Capacitors are whole units of
* 50 fF (trim array: 5.07 fF LSB), each branch one
* cap_cmim of that many units' area and edge.
.subckt int3 vxp vxn i2p i2n outp outn vcm vbias ibias p1 p1b p2 p2b p1e p1eb p2e p2eb vdd vss

* ---------------- amplifier and common-mode loop
XOTA   sump sumn outp outn cmfb ibias vdd vss ota itail=190u
XCMFB  outp outn cmfb vcm vbias p1 p1b p2 p2b vdd vss cmfb cs=400f cr=100f

* ---------------- feedback
XCFP   outp sumn cap_cmim w=8.11u l=8.11u   $ 2 units
XCFN   outn sump cap_cmim w=8.11u l=8.11u

* ---------------- branch 1: vo damping -
XS1PA  outp l1p p1 p1b vdd vss tgate wn=14.00u wp=28.00u   $ R_on C <= 2 ns at ss_hot
XS1PB  vcm l1p p2 p2b vdd vss tgate wn=14.00u wp=28.00u
XC1P   l1p rdirp cap_cmim w=61.59u l=61.59u   $ 114 units
XS1NA  outn l1n p1 p1b vdd vss tgate wn=14.00u wp=28.00u   $ R_on C <= 2 ns at ss_hot
XS1NB  vcm l1n p2 p2b vdd vss tgate wn=14.00u wp=28.00u
XC1N   l1n rdirn cap_cmim w=61.59u l=61.59u   $ 114 units

* ---------------- branch 2: vx unswitched +, crossed
XC2P   vxn sumn cap_cmim w=17.27u l=17.27u   $ 9 units
XC2N   vxp sump cap_cmim w=17.27u l=17.27u

* ---------------- branch 3: i2 direct +, crossed
XS3PA  i2n l3p p1 p1b vdd vss tgate wn=14.00u wp=28.00u   $ R_on C <= 2 ns at ss_hot
XS3PB  vcm l3p p2 p2b vdd vss tgate wn=14.00u wp=28.00u
XC3P   l3p rdirp cap_cmim w=62.13u l=62.13u   $ 116 units
XS3NA  i2p l3n p1 p1b vdd vss tgate wn=14.00u wp=28.00u   $ R_on C <= 2 ns at ss_hot
XS3NB  vcm l3n p2 p2b vdd vss tgate wn=14.00u wp=28.00u
XC3N   l3n rdirn cap_cmim w=62.13u l=62.13u   $ 116 units

* ---------------- right plates, direct group, 11.50 pF a side
* The early phases open these first, so the late switches inject no
* signal-dependent charge onto the sampling capacitors.
XRDIRPS rdirp sumn p1e p1eb vdd vss tgate wn=28.00u wp=56.00u
XRDIRPV rdirp vcm p2e p2eb vdd vss tgate wn=28.00u wp=56.00u
XRDIRNS rdirn sump p1e p1eb vdd vss tgate wn=28.00u wp=56.00u
XRDIRNV rdirn vcm p2e p2eb vdd vss tgate wn=28.00u wp=56.00u

* ---------------- estimated wire loads
XWSP   sump vss cparasitic c=20f
XWSN   sumn vss cparasitic c=20f
XWOP   outp vss cparasitic c=50f
XWON   outn vss cparasitic c=50f
.ends int3
