* ============================================================================
* parlad.spice: Parlad switched-capacitor band-pass filter
* ============================================================================
.subckt parlad inp inn outp outn clk code0 code1 code2 code3 code4 vdd vddd vss

* ---------------------------------------------------------------- clock and bias
XCLK   clk p1 p1b p2 p2b p1e p1eb p2e p2eb vdd vss clkgen
XBIAS  ib1 ib2 ib3 ib4 ib5 vcm vcmi vbias vrn vrp vbp vdd vss bias

* ---------------------------------------------------------------- trim code
XLS0   code0 c0 vddd vdd vss lvlshift
XLS1   code1 c1 vddd vdd vss lvlshift
XLS2   code2 c2 vddd vdd vss lvlshift
XLS3   code3 c3 vddd vdd vss lvlshift
XLS4   code4 c4 vddd vdd vss lvlshift

* ---------------------------------------------------------------- integrators
* The output is INT3's, read at the end of phi1.
XI1    inp inn i1p i1n vxp vxn v1p v1n c0 c1 c2 c3 c4 vcm vcmi vbias vrn vrp vbp ib1
+      p1 p1b p2 p2b p1e p1eb p2e p2eb vdd vss int1
XI2    v1p v1n outp outn i2p i2n vxp vxn vcm vcmi vbias vrn vrp vbp ib2
+      p1 p1b p2 p2b p1e p1eb p2e p2eb vdd vss int2
XI3    vxp vxn i2p i2n outp outn vcm vcmi vbias vrn vrp vbp ib3
+      p1 p1b p2 p2b p1e p1eb p2e p2eb vdd vss int3
XI4    v1p v1n i1p i1n vcm vcmi vbias vrn vrp vbp ib4
+      p1 p1b p2 p2b p1e p1eb p2e p2eb vdd vss int4
XI5    vxp vxn outp outn i2p i2n vcm vcmi vbias vrn vrp vbp ib5
+      p1 p1b p2 p2b p1e p1eb p2e p2eb vdd vss int5

* ---------------------------------------------------------------- estimated wire loads
* Phase lines run across all five integrators, about 1.5 mm each.
XWP1   p1   vss cparasitic c=300f
XWP1B  p1b  vss cparasitic c=300f
XWP2   p2   vss cparasitic c=300f
XWP2B  p2b  vss cparasitic c=300f
XWP1E  p1e  vss cparasitic c=300f
XWP1EB p1eb vss cparasitic c=300f
XWP2E  p2e  vss cparasitic c=300f
XWP2EB p2eb vss cparasitic c=300f
XWVCM  vcm  vss cparasitic c=200f
XWVCMI vcmi vss cparasitic c=200f
XWV1P  v1p  vss cparasitic c=40f
XWV1N  v1n  vss cparasitic c=40f
XWVXP  vxp  vss cparasitic c=40f
XWVXN  vxn  vss cparasitic c=40f
XWI1P  i1p  vss cparasitic c=40f
XWI1N  i1n  vss cparasitic c=40f
XWI2P  i2p  vss cparasitic c=40f
XWI2N  i2n  vss cparasitic c=40f
.ends parlad
