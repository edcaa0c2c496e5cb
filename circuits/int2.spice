* ============================================================================
* int2.spice: backward Euler integrator INT2 of the filter
* ============================================================================
* Typed out by parlad/netlist.py from the counts of parlad/design.py;
* edit the generator, not this file. Capacitors are whole units of
* 50 fF (trim array: 7.00 fF LSB), each branch one
* cap_cmim of that many units' area and edge.
.subckt int2 v1p v1n vop von i2p i2n outp outn vcm vcmi vbias vrn vrp vbp ibias p1 p1b p2 p2b p1e p1eb p2e p2eb vdd vss

* ---------------- amplifier and common-mode loop
XOTA   sump sumn outp outn cmfb ibias vrn vrp vbp vdd vss ota itail=250u   $ step bench: residual error and slewing at ss_cold and the crossings
XCMFB  outp outn cmfb vcm vbias p1 p1b p2 p2b vdd vss cmfb cs=400f cr=100f   $ Cs a fraction of the OTA load; Cr = Cs/4 refreshes it in a few periods

* ---------------- feedback
XCFP   sumn outp cap_cmim w=89.76u l=89.76u   $ 242 units: the integrating capacitor after swing scaling
XCFN   sump outn cap_cmim w=89.76u l=89.76u   $ matched to XCFP

* ---------------- branch 1: v1 unswitched +, crossed
XC1P   sumn v1n cap_cmim w=41.98u l=41.98u   $ 53 units: the branch's coefficient after scaling and rounding
XC1N   sump v1p cap_cmim w=41.98u l=41.98u   $ matched to XC1P

* ---------------- branch 2: vo unswitched +, crossed
XC2P   sumn von cap_cmim w=5.72u l=5.72u   $ 1 units: the branch's coefficient after scaling and rounding
XC2N   sump vop cap_cmim w=5.72u l=5.72u   $ matched to XC2P

* ---------------- branch 3: i2 direct -
XS3PA  i2p l3p p1 p1b vdd vss tgate wn=9.00u wp=18.00u   $ R_on C <= 2 ns at ss_hot
XS3PB  vcm l3p p2 p2b vdd vss tgate wn=9.00u wp=18.00u   $ same capacitor, same R_on C
XC3P   rdirp l3p cap_cmim w=49.28u l=49.28u   $ 73 units: the branch's coefficient after scaling and rounding
XS3NA  i2n l3n p1 p1b vdd vss tgate wn=9.00u wp=18.00u   $ R_on C <= 2 ns at ss_hot
XS3NB  vcm l3n p2 p2b vdd vss tgate wn=9.00u wp=18.00u   $ same capacitor, same R_on C
XC3N   rdirn l3n cap_cmim w=49.28u l=49.28u   $ 73 units: the branch's coefficient after scaling and rounding

* ---------------- right plates, direct group, 3.65 pF a side
* The early phases open these first, so the late switches inject no
* signal-dependent charge onto the sampling capacitors. The idle right
* plates sit at vcmi, the summing-node level, so no common-mode charge moves.
XRDIRPS rdirp sumn p1e p1eb vdd vss tgate wn=9.00u wp=18.00u   $ R_on C <= 2 ns at ss_hot on the group's capacitance
XRDIRPV rdirp vcmi p2e p2eb vdd vss tgate wn=9.00u wp=18.00u   $ as the summing-node switch
XRDIRNS rdirn sump p1e p1eb vdd vss tgate wn=9.00u wp=18.00u   $ R_on C <= 2 ns at ss_hot on the group's capacitance
XRDIRNV rdirn vcmi p2e p2eb vdd vss tgate wn=9.00u wp=18.00u   $ as the summing-node switch

* ---------------- estimated wire loads
XWSP   sump vss cparasitic c=20f   $ estimate: about 200 um of Metal2 plus the switch junctions
XWSN   sumn vss cparasitic c=20f   $ as XWSP
XWOP   outp vss cparasitic c=50f   $ estimate: the run to the next integrators and the CMFB
XWON   outn vss cparasitic c=50f   $ as XWOP
.ends int2
