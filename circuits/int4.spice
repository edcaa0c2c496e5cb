* ============================================================================
* int4.spice: forward Euler integrator INT4 of the filter
* ============================================================================
* Typed out by parlad/netlist.py from the counts of parlad/design.py;
* edit the generator, not this file. Capacitors are whole units of
* 50 fF (trim array: 7.00 fF LSB), each branch one
* cap_cmim of that many units' area and edge.
.subckt int4 v1p v1n outp outn vcm vcmi vbias vrn vrp vbp ibias p1 p1b p2 p2b p1e p1eb p2e p2eb vdd vss

* ---------------- amplifier and common-mode loop
XOTA   sump sumn outp outn cmfb ibias vrn vrp vbp vdd vss ota itail=180u   $ step bench: residual error and slewing at ss_cold and the crossings
XCMFB  outp outn cmfb vcm vbias p1 p1b p2 p2b vdd vss cmfb cs=400f cr=100f   $ Cs a fraction of the OTA load; Cr = Cs/4 refreshes it in a few periods

* ---------------- feedback
XCFP   sumn outp cap_cmim w=75.67u l=75.67u   $ 172 units: the integrating capacitor after swing scaling
XCFN   sump outn cap_cmim w=75.67u l=75.67u   $ matched to XCFP

* ---------------- branch 1: v1 delayed +
XS1PA  v1p l1p p1 p1b vdd vss tgate wn=6.00u wp=12.00u   $ R_on C <= 2 ns at ss_hot
XS1PB  vcm l1p p2 p2b vdd vss tgate wn=6.00u wp=12.00u   $ same capacitor, same R_on C
XC1P   rdelp l1p cap_cmim w=40.36u l=40.36u   $ 49 units: the branch's coefficient after scaling and rounding
XS1NA  v1n l1n p1 p1b vdd vss tgate wn=6.00u wp=12.00u   $ R_on C <= 2 ns at ss_hot
XS1NB  vcm l1n p2 p2b vdd vss tgate wn=6.00u wp=12.00u   $ same capacitor, same R_on C
XC1N   rdeln l1n cap_cmim w=40.36u l=40.36u   $ 49 units: the branch's coefficient after scaling and rounding

* ---------------- right plates, delayed group, 2.45 pF a side
* The early phases open these first, so the late switches inject no
* signal-dependent charge onto the sampling capacitors. The idle right
* plates sit at vcmi, the summing-node level, so no common-mode charge moves.
XRDELPS rdelp sumn p2e p2eb vdd vss tgate wn=6.00u wp=12.00u   $ R_on C <= 2 ns at ss_hot on the group's capacitance
XRDELPV rdelp vcmi p1e p1eb vdd vss tgate wn=6.00u wp=12.00u   $ as the summing-node switch
XRDELNS rdeln sump p2e p2eb vdd vss tgate wn=6.00u wp=12.00u   $ R_on C <= 2 ns at ss_hot on the group's capacitance
XRDELNV rdeln vcmi p1e p1eb vdd vss tgate wn=6.00u wp=12.00u   $ as the summing-node switch

* ---------------- estimated wire loads
XWSP   sump vss cparasitic c=20f   $ estimate: about 200 um of Metal2 plus the switch junctions
XWSN   sumn vss cparasitic c=20f   $ as XWSP
XWOP   outp vss cparasitic c=50f   $ estimate: the run to the next integrators and the CMFB
XWON   outn vss cparasitic c=50f   $ as XWOP
.ends int4
