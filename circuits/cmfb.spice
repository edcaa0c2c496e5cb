* ============================================================================
* cmfb.spice: switched-capacitor common-mode feedback (Castello type)
* ============================================================================
* Cs from each output to cmfb, always connected: the AC path of the CM loop.
* Cr (one per side) sits between vcm and vbias in phi1 and across
* (out, cmfb) in phi2, so at rest each Cs holds vcm - vbias and the output
* common mode settles at vcm + (V(cmfb needed) - vbias). vbias must be the
* replica that the OTA names in its header. cmfb has no DC path: a
* transient starts from a known state (.ic on cmfb near vbias and on the
* outputs at vcm, with phi1 active at t = 0, which lets the operating point
* converge); an AC bench adds a DC servo of its own (benches/ota_loop.sp).
* Switches: circuits/tgate.spice, side b (the dummies) on the Cr plate,
* sized small (wn, wp) since Cr has a whole phase to settle and the charge
* they leave on the plates moves the output common mode (2u/4u switches put
* it about 20 mV off at tt, 0.5u/1u about 1 mV). Capacitors:
* square cap_cmim, side from C = 1.5 fF/um2 * w^2 + 0.04 fF/um * 4w (cap_typ).
* Top plate (PLUS) on the cmfb/vbias side, bottom plate on the output/vcm side.
.subckt cmfb outp outn cmfb vcm vbias p1 p1b p2 p2b vdd vss cs=400f cr=100f wn=0.5u wp=1u
.param ws={(sqrt(0.0256+6*cs/1f)-0.16)/3*1u}
.param wr={(sqrt(0.0256+6*cr/1f)-0.16)/3*1u}
XCSP cmfb outp cap_cmim w={ws} l={ws}
XCSN cmfb outn cap_cmim w={ws} l={ws}
* positive side Cr: plate ap toward vcm/outp, plate bp toward vbias/cmfb
XCRP bp ap cap_cmim w={wr} l={wr}
XT1 vcm   ap p1 p1b vdd vss tgate wn={wn} wp={wp}
XT2 vbias bp p1 p1b vdd vss tgate wn={wn} wp={wp}
XT3 outp  ap p2 p2b vdd vss tgate wn={wn} wp={wp}
XT4 cmfb bp p2 p2b vdd vss tgate wn={wn} wp={wp}
* negative side Cr
XCRN bn an cap_cmim w={wr} l={wr}
XT5 vcm   an p1 p1b vdd vss tgate wn={wn} wp={wp}
XT6 vbias bn p1 p1b vdd vss tgate wn={wn} wp={wp}
XT7 outn  an p2 p2b vdd vss tgate wn={wn} wp={wp}
XT8 cmfb bn p2 p2b vdd vss tgate wn={wn} wp={wp}
.ends cmfb
