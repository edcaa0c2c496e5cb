# Whole-filter figures read at the wrong supply and from loose fits

The response and THD decks set `.param vdd=3.3 vddd=1.2` after the corner's
header, and ngspice keeps the last value of a parameter, so ss_cold, ss_hot
and ff_hot ran at 3.3 V. The clock phase p1e in those records was high at
3.31 to 3.32 V. Signoff writes the corner's supplies into the header as two
lines, `.param vdd=3.0` and `.param vddd=1.08` at ss_cold, ahead of the
cells. The filter bench now strips vdd and vddd from every `.param` line of
the bench deck and keeps the rest (code, amp). It also stops when the deck
it built would set vdd to anything but the corner's supply, and the response,
THD and trim readings fail when the high level of p1e in the record is more
than 2% away from the supply that they were given.

The response fit was an ARX model of order 5 on 56 samples from 3 us. A slow
mode that the input does not excite, such as the settling of bias and common
mode, is not part of that model, and it pulls the fit. On the ideal model
with 20 mV of an extra mode at radius 0.99, the order-5 fit read the centre
0.13% low and the gain 0.15 dB high. The fit now has order 6 with a quadratic
drift term, which takes up such a mode exactly, and the bench prints how far
an order-7 fit of the same samples lands from it (fit_f0_spread_pct,
fit_gain_spread_db).

The trim bench removed the free response with the designed denominator.
With the centre 1% low and the damping of the ideal model cut to 0.8, the
gain read 0.22 dB low. The denominator is now fitted from the record itself
by least squares on y(n) + sum a_k y(n-k) = alpha cos(wn) + beta sin(wn) + c,
and the same reading is within 1e-9 dB.

The THD bench uses the same fitted denominator. With only the fundamental in
the model, a third harmonic at -58 dB moved the fitted poles enough that the
free response leaked into the harmonic bins, and the THD read 3.7 dB low. The
second and third harmonics are therefore part of the model (12 unknowns on
25 rows). A harmonic above the third stays in the residual and can still
bias the reading.

The figures above come from the ideal model in `python3 -m pytest -q tests`.
No transistor run was made with the new fits, so the spread on a transistor
record, and whether it meets 0.1% and 0.05 dB, is not known yet.
