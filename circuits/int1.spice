* ============================================================================
* int1.spice: backward Euler integrator INT1 of the filter
* ============================================================================
* Typed out by parlad/netlist.py from the counts of parlad/design.py;
* edit the generator, not this file. Capacitors are whole units of
* 50 fF (trim array: 7.19 fF LSB), each branch one
* cap_cmim of that many units' area and edge.
.subckt int1 inp inn i1p i1n vxp vxn outp outn code0 code1 code2 code3 code4 vcm vcmi vbias vrn vrp vbp ibias p1 p1b p2 p2b p1e p1eb p2e p2eb vdd vss

* ---------------- amplifier and common-mode loop
XOTA   sump sumn outp outn cmfb ibias vrn vrp vbp vdd vss ota itail=220u   $ step bench: residual error and slewing at ss_cold and the crossings
XCMFB  outp outn cmfb vcm vbias p1 p1b p2 p2b vdd vss cmfb cs=400f cr=100f   $ Cs a fraction of the OTA load; Cr = Cs/4 refreshes it in a few periods

* ---------------- feedback
XCFP   sumn outp cap_cmim w=78.05u l=78.05u   $ 183 units: the integrating capacitor after swing scaling
XCFN   sump outn cap_cmim w=78.05u l=78.05u   $ matched to XCFP

* ---------------- branch 1: v1 damping -
XS1PA  outp l1p p1 p1b vdd vss tgate wn=1.50u wp=3.00u   $ R_on C <= 2 ns at ss_hot
XS1PB  vcm l1p p2 p2b vdd vss tgate wn=1.50u wp=3.00u   $ same capacitor, same R_on C
XC1P   rdirp l1p cap_cmim w=18.20u l=18.20u   $ 10 units: the branch's coefficient after scaling and rounding
XS1NA  outn l1n p1 p1b vdd vss tgate wn=1.50u wp=3.00u   $ R_on C <= 2 ns at ss_hot
XS1NB  vcm l1n p2 p2b vdd vss tgate wn=1.50u wp=3.00u   $ same capacitor, same R_on C
XC1N   rdirn l1n cap_cmim w=18.20u l=18.20u   $ 10 units: the branch's coefficient after scaling and rounding

* ---------------- branch 2: in direct +, crossed
XS2PA  inn l2p p1 p1b vdd vss tgate wn=1.00u wp=2.00u   $ R_on C <= 2 ns at ss_hot
XS2PB  vcm l2p p2 p2b vdd vss tgate wn=1.00u wp=2.00u   $ same capacitor, same R_on C
XT2P   l2p rdirp code0 code1 code2 code3 code4 vcmi vdd vss trimcap unit_w=2.14u   $ 38 + code LSB, idle bits parked on vcmi
XS2NA  inp l2n p1 p1b vdd vss tgate wn=1.00u wp=2.00u   $ R_on C <= 2 ns at ss_hot
XS2NB  vcm l2n p2 p2b vdd vss tgate wn=1.00u wp=2.00u   $ same capacitor, same R_on C
XT2N   l2n rdirn code0 code1 code2 code3 code4 vcmi vdd vss trimcap unit_w=2.14u   $ 38 + code LSB, idle bits parked on vcmi

* ---------------- branch 3: in delayed +
XS3PA  inp l3p p1 p1b vdd vss tgate wn=1.00u wp=2.00u   $ R_on C <= 2 ns at ss_hot
XS3PB  vcm l3p p2 p2b vdd vss tgate wn=1.00u wp=2.00u   $ same capacitor, same R_on C
XT3P   l3p rdelp code0 code1 code2 code3 code4 vcmi vdd vss trimcap unit_w=2.14u   $ 38 + code LSB, idle bits parked on vcmi
XS3NA  inn l3n p1 p1b vdd vss tgate wn=1.00u wp=2.00u   $ R_on C <= 2 ns at ss_hot
XS3NB  vcm l3n p2 p2b vdd vss tgate wn=1.00u wp=2.00u   $ same capacitor, same R_on C
XT3N   l3n rdeln code0 code1 code2 code3 code4 vcmi vdd vss trimcap unit_w=2.14u   $ 38 + code LSB, idle bits parked on vcmi

* ---------------- branch 4: i1 direct -
XS4PA  i1p l4p p1 p1b vdd vss tgate wn=7.50u wp=15.00u   $ R_on C <= 2 ns at ss_hot
XS4PB  vcm l4p p2 p2b vdd vss tgate wn=7.50u wp=15.00u   $ same capacitor, same R_on C
XC4P   rdirp l4p cap_cmim w=45.41u l=45.41u   $ 62 units: the branch's coefficient after scaling and rounding
XS4NA  i1n l4n p1 p1b vdd vss tgate wn=7.50u wp=15.00u   $ R_on C <= 2 ns at ss_hot
XS4NB  vcm l4n p2 p2b vdd vss tgate wn=7.50u wp=15.00u   $ same capacitor, same R_on C
XC4N   rdirn l4n cap_cmim w=45.41u l=45.41u   $ 62 units: the branch's coefficient after scaling and rounding

* ---------------- branch 5: vx unswitched +, crossed
XC5P   sumn vxn cap_cmim w=28.81u l=28.81u   $ 25 units: the branch's coefficient after scaling and rounding
XC5N   sump vxp cap_cmim w=28.81u l=28.81u   $ matched to XC5P

* ---------------- right plates, direct group, 3.98 pF a side
* The early phases open these first, so the late switches inject no
* signal-dependent charge onto the sampling capacitors. The idle right
* plates sit at vcmi, the summing-node level, so no common-mode charge moves.
XRDIRPS rdirp sumn p1e p1eb vdd vss tgate wn=10.00u wp=20.00u   $ R_on C <= 2 ns at ss_hot on the group's capacitance
XRDIRPV rdirp vcmi p2e p2eb vdd vss tgate wn=10.00u wp=20.00u   $ as the summing-node switch
XRDIRNS rdirn sump p1e p1eb vdd vss tgate wn=10.00u wp=20.00u   $ R_on C <= 2 ns at ss_hot on the group's capacitance
XRDIRNV rdirn vcmi p2e p2eb vdd vss tgate wn=10.00u wp=20.00u   $ as the summing-node switch

* ---------------- right plates, delayed group, 0.38 pF a side
* The early phases open these first, so the late switches inject no
* signal-dependent charge onto the sampling capacitors. The idle right
* plates sit at vcmi, the summing-node level, so no common-mode charge moves.
XRDELPS rdelp sumn p2e p2eb vdd vss tgate wn=1.00u wp=2.00u   $ R_on C <= 2 ns at ss_hot on the group's capacitance
XRDELPV rdelp vcmi p1e p1eb vdd vss tgate wn=1.00u wp=2.00u   $ as the summing-node switch
XRDELNS rdeln sump p2e p2eb vdd vss tgate wn=1.00u wp=2.00u   $ R_on C <= 2 ns at ss_hot on the group's capacitance
XRDELNV rdeln vcmi p1e p1eb vdd vss tgate wn=1.00u wp=2.00u   $ as the summing-node switch

* ---------------- estimated wire loads
XWSP   sump vss cparasitic c=20f   $ estimate: about 200 um of Metal2 plus the switch junctions
XWSN   sumn vss cparasitic c=20f   $ as XWSP
XWOP   outp vss cparasitic c=50f   $ estimate: the run to the next integrators and the CMFB
XWON   outn vss cparasitic c=50f   $ as XWOP
.ends int1
