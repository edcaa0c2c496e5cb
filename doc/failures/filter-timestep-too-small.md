# Whole-filter transient stops with "timestep too small"

Whole-filter transients stopped now and then a few nanoseconds after a clock
edge with "Timestep too small", most often reported at node clk. About every
second 17 us run met one, and the benches ran a stopped deck again with other
step control, which made a CI run take about two hours.

Cause. The stop came back with the clock generator alone: a 40 us run of
clkgen into 2 pF loads stopped at 15.9 us for one mismatch sample. Every node
of one run was saved up to its stop. The three non-overlap delay inverters
were long-channel devices (L = 2.5 um) driving the light gate of the next
long-channel inverter. A fast edge on their input coupled through their own
gate-to-drain capacitance onto that light node, which swung from -0.71 V to
4.04 V at 3.3 V supply, forward-biasing drain junctions by 0.7 V on every
clock edge. The floating node inside the stack of the early-phase NOR was
kicked 0.3 V above the supply in the same way. None of the step-control
changes tried before (pivot threshold, largest step, tolerances, KLU, shunt
resistance or capacitance, trapezoidal integration) removed the stop; they
only moved it.

Fix. The delay stages are small inverters into 100 fF capacitors, which set
the delay; every NOR stack node carries 38 fF and the node after the RC lead
stage 38 fF. The largest excursion of any clock-generator node beyond a rail
fell from 720 mV to 93 mV at tt (111 mV at ff, bcs, -40 C, 3.6 V), and the
resistor of the lead stage was shortened from 43 to 33 um to keep the lead
inside 2 to 4 ns. The clkgen bench prints this excursion as rail_mv and the
project row clock_rail holds it below 150 mV.

Eight whole-filter runs of 16 to 17 us with the first attempt's options (gear,
reltol 1e-3, largest step 5 ns), at tt, ss_cold, ss_hot, ff_hot and three
mismatch samples, ran through without a stop after the fix. In the CI
rehearsal of commit cc8b6f2 none of the 21 whole-filter benches (response, thd
and trim at every corner and mismatch sample) needed a second attempt. With
the fix, trapezoidal integration or a looser truncation-error tolerance (trtol
20) still stopped, at the start-up or after a few microseconds, so the benches
keep gear integration with the default tolerance. They keep their retry with
other step control as a safety net and print the number of retries.

Since commit 426124c the first attempt of every whole-filter transient runs
with the truncation-error tolerance doubled (trtol 14), which saved 10 to
30 % of CPU in hand runs at tt. In the CI rehearsal of that commit, three of
the seven THD runs (ss_cold, tt_sample_2, tt_sample_3) stopped in that
attempt, at 2.3, 12.5 and 18.8 us, reported at node clk or code1, and one
trim run stopped at 4.3 us. Each ran through on the retry at the default
tolerance, but a stop late in a THD run costs almost a whole run: the two
late ones took 1682 and 1930 s of CPU in all. None of the response runs
stopped. The THD bench, whose full-swing record is the stiffest, should go
back to the default tolerance in its first attempt.

The stops come 6 to 13 ns after a clock edge and are reported at the clock
pin or a code pin. Giving each code pin 100 fF for its wire did not remove
them: the CI rehearsal of commit f2ffc0c had six stops at clk and one at
code4, and that of d2ba1e2 five at clk in four of about 24 whole-filter runs.
The first retry now keeps trtol 14 and changes the pivot threshold (0.1),
and every stopped run of d2ba1e2 completed on it but the THD run at
ss_cold, which completed at the default tolerance on the second retry. The
cause of the stops is still not found.
