# Whole-filter records too long for CI

The plan measured the response, THD and trim from the steady state of the
filter, about 50 us after the tones start, because the free response decays
with the pole radius 0.9705 a sample. A whole-filter transient costs about
45 to 60 s of CPU per microsecond, so 28 such runs of 90 us did not fit a
CI run of 60 minutes on 8 cores.

The free response is now removed instead of waited out. The response bench
fits an ARX model (order 6 with a drift term, see filter-fits-and-supply.md)
to the sampled input and output from 3 us on, and the THD and trim benches
fit the denominator A(z) from their own record and apply it to the sampled
output, which cancels the free response, before they read the tones. The
records are 17.3 us (response), 19.3 us (THD) and about 10.5 us for each trim
run.

The fits that remove the free response have since changed
(filter-fits-and-supply.md, trim-regression.md). The response bench now fits
the filter's own poles over 72 samples from 5.5 us and runs to 23.6 us, the
trim bench fits the tone with the free modes at the designed poles from
6.0 us and runs to 14 us, and the THD bench still runs to 19.3 us.
