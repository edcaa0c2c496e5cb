* ============================================================================
* int3.spice: backward Euler integrator INT3 of the filter
* ============================================================================
* Typed out by parlad/netlist.py from the counts of parlad/design.py;
* edit the generator, not this file. Capacitors are whole units of
* 50 fF (trim array: 7.00 fF LSB), each branch one
* cap_cmim of that many units' area and edge.
.subckt int3 vxp vxn i2p i2n outp outn vcm vcmi vbias vrn vrp vbp ibias p1 p1b p2 p2b p1e p1eb p2e p2eb vdd vss

* ---------------- amplifier and common-mode loop
XOTA   sump sumn outp outn cmfb ibias vrn vrp vbp vdd vss ota itail=250u   $ step bench: residual error and slewing at ss_cold and the crossings
XCMFB  outp outn cmfb vcm vbias p1 p1b p2 p2b vdd vss cmfb cs=400f cr=100f   $ Cs a fraction of the OTA load; Cr = Cs/4 refreshes it in a few periods

* ---------------- feedback
XCFP   sumn outp cap_cmim w=8.11u l=8.11u   $ 2 units: the integrating capacitor after swing scaling
XCFN   sump outn cap_cmim w=8.11u l=8.11u   $ matched to XCFP

* ---------------- branch 1: vo damping -
XS1PA  outp l1p p1 p1b vdd vss tgate wn=19.50u wp=39.00u   $ R_on C <= 2 ns at ss_hot
XS1PB  vcm l1p p2 p2b vdd vss tgate wn=19.50u wp=39.00u   $ same capacitor, same R_on C
XC1P   rdirp l1p cap_cmim w=73.20u l=73.20u   $ 161 units: the branch's coefficient after scaling and rounding
XS1NA  outn l1n p1 p1b vdd vss tgate wn=19.50u wp=39.00u   $ R_on C <= 2 ns at ss_hot
XS1NB  vcm l1n p2 p2b vdd vss tgate wn=19.50u wp=39.00u   $ same capacitor, same R_on C
XC1N   rdirn l1n cap_cmim w=73.20u l=73.20u   $ 161 units: the branch's coefficient after scaling and rounding

* ---------------- branch 2: vx unswitched +, crossed
XC2P   sumn vxn cap_cmim w=20.76u l=20.76u   $ 13 units: the branch's coefficient after scaling and rounding
XC2N   sump vxp cap_cmim w=20.76u l=20.76u   $ matched to XC2P

* ---------------- branch 3: i2 direct +, crossed
XS3PA  i2n l3p p1 p1b vdd vss tgate wn=20.00u wp=40.00u   $ R_on C <= 2 ns at ss_hot
XS3PB  vcm l3p p2 p2b vdd vss tgate wn=20.00u wp=40.00u   $ same capacitor, same R_on C
XC3P   rdirp l3p cap_cmim w=74.11u l=74.11u   $ 165 units: the branch's coefficient after scaling and rounding
XS3NA  i2p l3n p1 p1b vdd vss tgate wn=20.00u wp=40.00u   $ R_on C <= 2 ns at ss_hot
XS3NB  vcm l3n p2 p2b vdd vss tgate wn=20.00u wp=40.00u   $ same capacitor, same R_on C
XC3N   rdirn l3n cap_cmim w=74.11u l=74.11u   $ 165 units: the branch's coefficient after scaling and rounding

* ---------------- right plates, direct group, 16.30 pF a side
* The early phases open these first, so the late switches inject no
* signal-dependent charge onto the sampling capacitors. The idle right
* plates sit at vcmi, the summing-node level, so no common-mode charge moves.
XRDIRPS rdirp sumn p1e p1eb vdd vss tgate wn=39.50u wp=79.00u   $ R_on C <= 2 ns at ss_hot on the group's capacitance
XRDIRPV rdirp vcmi p2e p2eb vdd vss tgate wn=39.50u wp=79.00u   $ as the summing-node switch
XRDIRNS rdirn sump p1e p1eb vdd vss tgate wn=39.50u wp=79.00u   $ R_on C <= 2 ns at ss_hot on the group's capacitance
XRDIRNV rdirn vcmi p2e p2eb vdd vss tgate wn=39.50u wp=79.00u   $ as the summing-node switch

* ---------------- estimated wire loads
XWSP   sump vss cparasitic c=20f   $ estimate: about 200 um of Metal2 plus the switch junctions
XWSN   sumn vss cparasitic c=20f   $ as XWSP
XWOP   outp vss cparasitic c=50f   $ estimate: the run to the next integrators and the CMFB
XWON   outn vss cparasitic c=50f   $ as XWOP
.ends int3
