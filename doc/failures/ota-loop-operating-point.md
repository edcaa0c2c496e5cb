# Stability bench operating point at ss_cold

With the summing nodes returned to vcmi through 1 Tohm, the operating point of
benches/ota_loop.sp did not converge at ss_cold: gmin and source stepping
failed, and the transient fallback stopped with the 1 GH CMFB servo and the
1 Tohm paths far from equilibrium, so the run read a tail node of 0.59 V and
a pair VDS of 55 mV. A 1 Tohm path is as weak as gmin, which is what gmin
stepping varies.

The DC return is now 1 Gohm in the stability bench and 1 Gohm with noisy=0
in the noise decks of parlad/loops.py, and both seed outputs, tail and pair
drains with .nodeset. The path corner of about 60 Hz lies far below every
loop crossing and below the 1 kHz start of the noise integral. All four
corners now converge without stepping.

A second attempt that fed back only the differential output, so that the
summing nodes stay at vcmi whatever the output common mode does, failed to
converge at tt as well and was dropped.
