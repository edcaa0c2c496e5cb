* ============================================================================
* model_int_small.spice: integrator with known capacitor counts
* ============================================================================
* Feedback of three drawn units, a delayed branch from v1 of seven units in
* one capacitor, and an unswitched branch from i2 of two units, crossed.
.subckt int4 v1p v1n i2p i2n outp outn vcm vcmi p1 p1b p2 p2b p1e p1eb p2e p2eb vdd vss

* ---------------- feedback
XCFP_001 sumn outp cap_cmim w=5.72u l=5.72u
XCFP_002 sumn outp cap_cmim w=5.72u l=5.72u
XCFP_003 sumn outp cap_cmim w=5.72u l=5.72u
XCFN_001 sump outn cap_cmim w=5.72u l=5.72u
XCFN_002 sump outn cap_cmim w=5.72u l=5.72u
XCFN_003 sump outn cap_cmim w=5.72u l=5.72u

* ---------------- branch 1: v1 delayed +
XS1PA  v1p l1p p1 p1b vdd vss tgate wn=1.00u wp=2.00u
XS1PB  vcm l1p p2 p2b vdd vss tgate wn=1.00u wp=2.00u
XC1P   rdelp l1p cap_cmim w=15.22u l=15.22u
XS1NA  v1n l1n p1 p1b vdd vss tgate wn=1.00u wp=2.00u
XS1NB  vcm l1n p2 p2b vdd vss tgate wn=1.00u wp=2.00u
XC1N   rdeln l1n cap_cmim w=15.22u l=15.22u

* ---------------- branch 2: i2 unswitched +, crossed
XC2P   sumn i2n cap_cmim w=8.11u l=8.11u
XC2N   sump i2p cap_cmim w=8.11u l=8.11u

* ---------------- right plates, delayed group
XRDELPS rdelp sumn p2e p2eb vdd vss tgate wn=1.00u wp=2.00u
XRDELPV rdelp vcmi p1e p1eb vdd vss tgate wn=1.00u wp=2.00u
XRDELNS rdeln sump p2e p2eb vdd vss tgate wn=1.00u wp=2.00u
XRDELNV rdeln vcmi p1e p1eb vdd vss tgate wn=1.00u wp=2.00u
.ends int4
