* ============================================================================
* tgate.spice: transmission gate with half-width dummies
* ============================================================================
* The dummies sit on side b, which faces the capacitor plate or virtual
* ground, and take back the channel charge that the main devices release
* there when they open.
.subckt tgate a b clk clkb vdd vss wn=2u wp=4u
XMN a clk  b vss sg13_hv_nmos w={wn}   l=0.45u  $ main, width set by caller for Ron*C
XMP a clkb b vdd sg13_hv_pmos w={wp}   l=0.4u   $ main, twice wn for equal Ron at mid-rail
XDN b clkb b vss sg13_hv_nmos w={wn/2} l=0.45u  $ half of the main channel charge
XDP b clk  b vdd sg13_hv_pmos w={wp/2} l=0.4u   $ half of the main channel charge
.ends tgate
