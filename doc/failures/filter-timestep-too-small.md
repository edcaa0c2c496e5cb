# Whole-filter transient stops with "timestep too small"

The first whole-filter transients at tt stopped a few nanoseconds after a clock
edge with "Timestep too small ... trouble with node clk": at 1.65 us with a
truncation tolerance of 20, at 3.53 us with the default one, and at 10.65 us
with a 200 fF pad on the clock input, `itl4=60`, `abstol=1e-10`, `vntol=1e-5`
and `rshunt=1e12`. The stop moved with every change of step control, which
points at Newton failing in the few nanoseconds when every phase line and
switch moves at once.

The clock now reaches the filter through 500 ohm and a 200 fF pad, as from an
on-chip driver, and the transients run under Gear integration with
`reltol=1e-3` and `itl4=60` and the default absolute tolerances. The same 12 us
deck then ran through at tt, as did the THD and trim decks. A truncation
tolerance above the default is not used. Every run that stops still fails its
rows, so a recurrence shows in CI.
