* ============================================================================
* int4.spice: forward Euler integrator INT4 of the filter
* ============================================================================
* Typed out by parlad/netlist.py from the counts of parlad/design.py;
* edit the generator, not this file. Capacitors are whole units of
* 50 fF (trim array: 5.07 fF LSB), each branch one
* cap_cmim of that many units' area and edge.
.subckt int4 v1p v1n outp outn vcm vbias ibias p1 p1b p2 p2b p1e p1eb p2e p2eb vdd vss

* ---------------- amplifier and common-mode loop
XOTA   sump sumn outp outn cmfb ibias vdd vss ota itail=70u
XCMFB  outp outn cmfb vcm vbias p1 p1b p2 p2b vdd vss cmfb cs=400f cr=100f

* ---------------- feedback
XCFP   outp sumn cap_cmim w=63.46u l=63.46u   $ 121 units
XCFN   outn sump cap_cmim w=63.46u l=63.46u

* ---------------- branch 1: v1 delayed +
XS1PA  v1p l1p p1 p1b vdd vss tgate wn=4.50u wp=9.00u   $ R_on C <= 2 ns at ss_hot
XS1PB  vcm l1p p2 p2b vdd vss tgate wn=4.50u wp=9.00u
XC1P   l1p rdelp cap_cmim w=33.61u l=33.61u   $ 34 units
XS1NA  v1n l1n p1 p1b vdd vss tgate wn=4.50u wp=9.00u   $ R_on C <= 2 ns at ss_hot
XS1NB  vcm l1n p2 p2b vdd vss tgate wn=4.50u wp=9.00u
XC1N   l1n rdeln cap_cmim w=33.61u l=33.61u   $ 34 units

* ---------------- right plates, delayed group, 1.70 pF a side
* The early phases open these first, so the late switches inject no
* signal-dependent charge onto the sampling capacitors.
XRDELPS rdelp sumn p2e p2eb vdd vss tgate wn=4.50u wp=9.00u
XRDELPV rdelp vcm p1e p1eb vdd vss tgate wn=4.50u wp=9.00u
XRDELNS rdeln sump p2e p2eb vdd vss tgate wn=4.50u wp=9.00u
XRDELNV rdeln vcm p1e p1eb vdd vss tgate wn=4.50u wp=9.00u

* ---------------- estimated wire loads
XWSP   sump vss cparasitic c=20f
XWSN   sumn vss cparasitic c=20f
XWOP   outp vss cparasitic c=50f
XWON   outn vss cparasitic c=50f
.ends int4
