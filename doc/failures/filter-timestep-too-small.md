# Whole-filter transient stops with "timestep too small"

Whole-filter transients stop now and then a few nanoseconds after a clock edge
with "Timestep too small", most often reported at node clk. For one deck and
one set of options the stop is repeatable to the picosecond, but any change of
step control, pivoting or solver moves it, from 0.5 us to 12 us into the run.
About every second 17 us run met one.

The cause was searched for and not found. The stop stays, at a nearby time,
with the clock input behind 500 ohm and a 200 fF pad, with the series
resistance of cap_cmim shorted, with every rppd replaced by an ideal resistor,
with KLU in place of the sparse solver, and with `itl4=60`, `abstol=1e-10`,
`vntol=1e-5` or `rshunt=1e12`. With ideal phase sources in place of the clock
generator one deck ran through, which points at the moment when every phase
line and switch moves at once.

The fix for now is in the benches. `parlad/filterbench.py` and the trim bench
run a stopped deck again with another pivot threshold or a shorter largest
step, up to eight attempts, and count the CPU time of every attempt. A run
that stops in every attempt still fails its rows. The retries lengthen CI.
