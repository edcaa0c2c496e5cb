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
empty capacitors with the clock running. In the CI rehearsal of commit
426124c the response, THD and trim benches at ff_hot ran through: f0
200.17 kHz, passband +0.28 dB, THD -91.2 dB over a window of 1.70 Vpp, and
trimmed gain -0.04 dB at code 13.
