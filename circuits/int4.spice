* ============================================================================
* int4.spice: forward Euler integrator INT4 of the filter
* ============================================================================
* Typed out by parlad/netlist.py from the counts of parlad/design.py;
* edit the generator, not this file. Capacitors are whole units of
* 50 fF (trim array: 5.07 fF LSB), each branch one
* cap_cmim of that many units' area and edge.
.subckt int4 v1p v1n outp outn vcm vbias ibias p1 p1b p2 p2b p1e p1eb p2e p2eb vdd vss

* ---------------- amplifier and common-mode loop
XOTA   sump sumn outp outn cmfb ibias vdd vss ota itail=70u   $ parlad.sizing: worst phase's slewing and settling, rounded up to 10 uA
XCMFB  outp outn cmfb vcm vbias p1 p1b p2 p2b vdd vss cmfb cs=400f cr=100f   $ Cs a fraction of the OTA load; Cr = Cs/4 refreshes it in a few periods

* ---------------- feedback
XCFP   outp sumn cap_cmim w=63.46u l=63.46u   $ 121 units: the integrating capacitor after swing scaling
XCFN   outn sump cap_cmim w=63.46u l=63.46u   $ matched to XCFP

* ---------------- branch 1: v1 delayed +
XS1PA  v1p l1p p1 p1b vdd vss tgate wn=4.50u wp=9.00u   $ R_on C <= 2 ns at ss_hot
XS1PB  vcm l1p p2 p2b vdd vss tgate wn=4.50u wp=9.00u   $ same capacitor, same R_on C
XC1P   l1p rdelp cap_cmim w=33.61u l=33.61u   $ 34 units: the branch's coefficient after scaling and rounding
XS1NA  v1n l1n p1 p1b vdd vss tgate wn=4.50u wp=9.00u   $ R_on C <= 2 ns at ss_hot
XS1NB  vcm l1n p2 p2b vdd vss tgate wn=4.50u wp=9.00u   $ same capacitor, same R_on C
XC1N   l1n rdeln cap_cmim w=33.61u l=33.61u   $ 34 units: the branch's coefficient after scaling and rounding

* ---------------- right plates, delayed group, 1.70 pF a side
* The early phases open these first, so the late switches inject no
* signal-dependent charge onto the sampling capacitors.
XRDELPS rdelp sumn p2e p2eb vdd vss tgate wn=4.50u wp=9.00u   $ R_on C <= 2 ns at ss_hot on the group's capacitance
XRDELPV rdelp vcm p1e p1eb vdd vss tgate wn=4.50u wp=9.00u   $ as the summing-node switch
XRDELNS rdeln sump p2e p2eb vdd vss tgate wn=4.50u wp=9.00u   $ R_on C <= 2 ns at ss_hot on the group's capacitance
XRDELNV rdeln vcm p1e p1eb vdd vss tgate wn=4.50u wp=9.00u   $ as the summing-node switch

* ---------------- estimated wire loads
XWSP   sump vss cparasitic c=20f   $ estimate: about 200 um of Metal2 plus the switch junctions
XWSN   sumn vss cparasitic c=20f   $ as XWSP
XWOP   outp vss cparasitic c=50f   $ estimate: the run to the next integrators and the CMFB
XWON   outn vss cparasitic c=50f   $ as XWOP
.ends int4
