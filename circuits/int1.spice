* ============================================================================
* int1.spice: backward Euler integrator INT1 of the filter
* ============================================================================
* Typed out by parlad/netlist.py from the counts of parlad/design.py;
* edit the generator, not this file. Capacitors are whole units of
* 50 fF (trim array: 5.07 fF LSB), each branch one
* cap_cmim of that many units' area and edge.
.subckt int1 inp inn i1p i1n vxp vxn outp outn code0 code1 code2 code3 code4 vcm vbias ibias p1 p1b p2 p2b p1e p1eb p2e p2eb vdd vss

* ---------------- amplifier and common-mode loop
XOTA   sump sumn outp outn cmfb ibias vdd vss ota itail=170u   $ parlad.sizing: worst phase's slewing and settling, rounded up to 10 uA
XCMFB  outp outn cmfb vcm vbias p1 p1b p2 p2b vdd vss cmfb cs=400f cr=100f   $ Cs a fraction of the OTA load; Cr = Cs/4 refreshes it in a few periods

* ---------------- feedback
XCFP   outp sumn cap_cmim w=65.52u l=65.52u   $ 129 units: the integrating capacitor after swing scaling
XCFN   outn sump cap_cmim w=65.52u l=65.52u   $ matched to XCFP

* ---------------- branch 1: v1 damping -
XS1PA  outp l1p p1 p1b vdd vss tgate wn=1.00u wp=2.00u   $ R_on C <= 2 ns at ss_hot
XS1PB  vcm l1p p2 p2b vdd vss tgate wn=1.00u wp=2.00u   $ same capacitor, same R_on C
XC1P   l1p rdirp cap_cmim w=15.22u l=15.22u   $ 7 units: the branch's coefficient after scaling and rounding
XS1NA  outn l1n p1 p1b vdd vss tgate wn=1.00u wp=2.00u   $ R_on C <= 2 ns at ss_hot
XS1NB  vcm l1n p2 p2b vdd vss tgate wn=1.00u wp=2.00u   $ same capacitor, same R_on C
XC1N   l1n rdirn cap_cmim w=15.22u l=15.22u   $ 7 units: the branch's coefficient after scaling and rounding

* ---------------- branch 2: in direct +, crossed
XS2PA  inn l2p p1 p1b vdd vss tgate wn=1.00u wp=2.00u   $ R_on C <= 2 ns at ss_hot
XS2PB  vcm l2p p2 p2b vdd vss tgate wn=1.00u wp=2.00u   $ same capacitor, same R_on C
XT2P   l2p rdirp code0 code1 code2 code3 code4 vcm vdd vss trimcap unit_w=1.79u   $ 38 + code LSB
XS2NA  inp l2n p1 p1b vdd vss tgate wn=1.00u wp=2.00u   $ R_on C <= 2 ns at ss_hot
XS2NB  vcm l2n p2 p2b vdd vss tgate wn=1.00u wp=2.00u   $ same capacitor, same R_on C
XT2N   l2n rdirn code0 code1 code2 code3 code4 vcm vdd vss trimcap unit_w=1.79u   $ 38 + code LSB

* ---------------- branch 3: in delayed +
XS3PA  inp l3p p1 p1b vdd vss tgate wn=1.00u wp=2.00u   $ R_on C <= 2 ns at ss_hot
XS3PB  vcm l3p p2 p2b vdd vss tgate wn=1.00u wp=2.00u   $ same capacitor, same R_on C
XT3P   l3p rdelp code0 code1 code2 code3 code4 vcm vdd vss trimcap unit_w=1.79u   $ 38 + code LSB
XS3NA  inn l3n p1 p1b vdd vss tgate wn=1.00u wp=2.00u   $ R_on C <= 2 ns at ss_hot
XS3NB  vcm l3n p2 p2b vdd vss tgate wn=1.00u wp=2.00u   $ same capacitor, same R_on C
XT3N   l3n rdeln code0 code1 code2 code3 code4 vcm vdd vss trimcap unit_w=1.79u   $ 38 + code LSB

* ---------------- branch 4: i1 direct -
XS4PA  i1p l4p p1 p1b vdd vss tgate wn=5.50u wp=11.00u   $ R_on C <= 2 ns at ss_hot
XS4PB  vcm l4p p2 p2b vdd vss tgate wn=5.50u wp=11.00u   $ same capacitor, same R_on C
XC4P   l4p rdirp cap_cmim w=38.24u l=38.24u   $ 44 units: the branch's coefficient after scaling and rounding
XS4NA  i1n l4n p1 p1b vdd vss tgate wn=5.50u wp=11.00u   $ R_on C <= 2 ns at ss_hot
XS4NB  vcm l4n p2 p2b vdd vss tgate wn=5.50u wp=11.00u   $ same capacitor, same R_on C
XC4N   l4n rdirn cap_cmim w=38.24u l=38.24u   $ 44 units: the branch's coefficient after scaling and rounding

* ---------------- branch 5: vx unswitched +, crossed
XC5P   vxn sumn cap_cmim w=24.44u l=24.44u   $ 18 units: the branch's coefficient after scaling and rounding
XC5N   vxp sump cap_cmim w=24.44u l=24.44u   $ matched to XC5P

* ---------------- right plates, direct group, 2.82 pF a side
* The early phases open these first, so the late switches inject no
* signal-dependent charge onto the sampling capacitors.
XRDIRPS rdirp sumn p1e p1eb vdd vss tgate wn=7.00u wp=14.00u   $ R_on C <= 2 ns at ss_hot on the group's capacitance
XRDIRPV rdirp vcm p2e p2eb vdd vss tgate wn=7.00u wp=14.00u   $ as the summing-node switch
XRDIRNS rdirn sump p1e p1eb vdd vss tgate wn=7.00u wp=14.00u   $ R_on C <= 2 ns at ss_hot on the group's capacitance
XRDIRNV rdirn vcm p2e p2eb vdd vss tgate wn=7.00u wp=14.00u   $ as the summing-node switch

* ---------------- right plates, delayed group, 0.27 pF a side
* The early phases open these first, so the late switches inject no
* signal-dependent charge onto the sampling capacitors.
XRDELPS rdelp sumn p2e p2eb vdd vss tgate wn=1.00u wp=2.00u   $ R_on C <= 2 ns at ss_hot on the group's capacitance
XRDELPV rdelp vcm p1e p1eb vdd vss tgate wn=1.00u wp=2.00u   $ as the summing-node switch
XRDELNS rdeln sump p2e p2eb vdd vss tgate wn=1.00u wp=2.00u   $ R_on C <= 2 ns at ss_hot on the group's capacitance
XRDELNV rdeln vcm p1e p1eb vdd vss tgate wn=1.00u wp=2.00u   $ as the summing-node switch

* ---------------- estimated wire loads
XWSP   sump vss cparasitic c=20f   $ estimate: about 200 um of Metal2 plus the switch junctions
XWSN   sumn vss cparasitic c=20f   $ as XWSP
XWOP   outp vss cparasitic c=50f   $ estimate: the run to the next integrators and the CMFB
XWON   outn vss cparasitic c=50f   $ as XWOP
.ends int1
