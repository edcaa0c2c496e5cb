# Whole-filter records too long for CI

The plan measured the response, THD and trim from the steady state of the
filter, about 50 us after the tones start, because the free response decays
with the pole radius 0.9705 a sample. A whole-filter transient costs about
45 to 60 s of CPU per microsecond, so 28 such runs of 90 us did not fit a
CI run of 60 minutes on 8 cores.

The free response is now removed instead of waited out. The response bench
fits an ARX model of order 5 to the sampled input and output from 3 us on, and
the THD and trim benches apply the designed denominator A(z) to the sampled
output, which cancels the free response, before they read the tones. The
records are 13, 16 and twice 12 us.
