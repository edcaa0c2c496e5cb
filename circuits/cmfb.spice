* ============================================================================
* cmfb.spice: switched-capacitor common-mode feedback (Castello type)
* ============================================================================
* At rest each Cs holds vcm - vbias, so the output common mode settles at vcm
* plus the difference between the cmfb voltage the OTA needs and vbias. The
* node cmfb has no DC path, so every transient starts from a known state.
* Every switch has its dummies (side b of tgate) on its Cr plate, so no
* dummy sits on vcm, vbias, an output or cmfb.
.subckt cmfb outp outn cmfb vcm vbias p1 p1b p2 p2b vdd vss cs=400f cr=100f wn=0.5u wp=1u
.param ws={(sqrt(0.0256+6*cs/1f)-0.16)/3*1u}
.param wr={(sqrt(0.0256+6*cr/1f)-0.16)/3*1u}
XCSP cmfb outp cap_cmim w={ws} l={ws}                      $ 0.4 pF: CM loop gain path, small against the OTA loads
XCSN cmfb outn cap_cmim w={ws} l={ws}                      $ matched to XCSP
* positive side Cr: plate ap toward vcm/outp, plate bp toward vbias/cmfb
XCRP bp ap cap_cmim w={wr} l={wr}                          $ Cs/4: refreshes Cs over a few periods without a large CM step
XT1 vcm   ap p1 p1b vdd vss tgate wn={wn} wp={wp}          $ small switches: Cr has a whole phase to settle
XT2 vbias bp p1 p1b vdd vss tgate wn={wn} wp={wp}
XT3 outp  ap p2 p2b vdd vss tgate wn={wn} wp={wp}
XT4 cmfb bp p2 p2b vdd vss tgate wn={wn} wp={wp}
* negative side Cr
XCRN bn an cap_cmim w={wr} l={wr}                          $ matched to XCRP
XT5 vcm   an p1 p1b vdd vss tgate wn={wn} wp={wp}
XT6 vbias bn p1 p1b vdd vss tgate wn={wn} wp={wp}
XT7 outn  an p2 p2b vdd vss tgate wn={wn} wp={wp}
XT8 cmfb bn p2 p2b vdd vss tgate wn={wn} wp={wp}
.ends cmfb
