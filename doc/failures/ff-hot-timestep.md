# Whole filter stops at ff_hot

In the CI rehearsal of commit fcb6deb, the response and THD transients of the
whole filter at ff_hot stopped with "timestep too small" in every one of
their step-control attempts, so every row that these benches judge was
unmeasured at ff_hot. The trim bench ran there, because its pick run is made
at the trim point (3.3 V, 27 C).

Cause. Every attempt stopped at the first time point (2.5 ps), after more
than 800 Newton iterations, reported at node inp or code0. The benches start
from rest (uic) with the supplies stepped from zero at time zero. Run by hand
on the THD deck of that rehearsal, cut to 0.1 us, the stop came back at 85 C
with VDD at 3.45 V and 3.6 V, and with tt transistors at 85 C and 3.6 V, but
not at 3.3 V and 85 C nor at 3.6 V and 27 C. A rise of the supplies and of
the input common mode in 5, 20 or 100 ns removed it in each case. Ramping the
input common mode alone did not.

Fix. The supplies and the input common mode of the bench harness rise in
20 ns, which is before the first clock edge, so the filter still starts from
empty capacitors with the clock running. The response and THD benches at
ff_hot then ran through on their first attempt (`signoff sim` of each, by
hand, on the tree after this fix): f0 202.37 kHz, passband +0.59 dB, THD
-105.1 dB over a window of 1.70 Vpp, 1147 and 1225 s of CPU.
