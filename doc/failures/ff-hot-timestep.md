# Whole filter stops at ff_hot

In the CI rehearsal of commit fcb6deb, the response and THD transients of the
whole filter at ff_hot stopped with "timestep too small" in every one of
their step-control attempts, so every row that these benches judge is
unmeasured at ff_hot. The same benches ran at tt, ss_cold and ss_hot, and the
trim bench ran at ff_hot. It was the first run at ff_hot with INT1 simulated
as the extraction of its layout and with VCM driven by class-AB followers; the
node at which the stop occurs has not been found yet. The next step is the
bias block's and the extracted INT1's nodes against the rails at ff_hot, as
was done for the clock generator.
