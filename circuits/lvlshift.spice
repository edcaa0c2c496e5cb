* ============================================================================
* lvlshift.spice: 1.2 V code bit to VDD level
* ============================================================================
* The second pull-down takes vddd on its gate and the input on its source,
* so it conducts exactly when the input is low. This gives the complement
* drive without an inverter on vddd, and keeps every device sg13_hv. The
* input pin sinks or sources a short current while the latch flips and none
* once it has settled.
.subckt lvlshift in out vddd vdd vss

* pull-downs
XMN1 inb  in   vss  vss sg13_hv_nmos w=2u   l=0.45u   $ 60 uA at 1.08 V gate, ss, -40 C
XMN2 inp  vddd in   vss sg13_hv_nmos w=2u   l=0.45u   $ same as XMN1, input on its source

* cross-coupled loads
XMP1 inb  inp  vdd  vdd sg13_hv_pmos w=0.5u l=4u      $ about 6 times weaker than the pull-downs
XMP2 inp  inb  vdd  vdd sg13_hv_pmos w=0.5u l=4u      $ about 6 times weaker than the pull-downs

* output inverter
XMN3 out  inb  vss  vss sg13_hv_nmos w=1u   l=0.45u   $ a few switch gates
XMP3 out  inb  vdd  vdd sg13_hv_pmos w=2u   l=0.4u    $ twice XMN3 for even edges
.ends lvlshift
