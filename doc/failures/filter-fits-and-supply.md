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

Attempt 1 (first revision of the fits). The response fit was an ARX model
of order 5 on 56 samples from 3 us. A slow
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

## Attempt 2: a response fit that is well determined

The CI rehearsal of commit fcb6deb ran the order-6 fit on transistor records,
and the order-7 check fit landed 0.17 % and 0.067 dB away at tt, 0.27 % and
0.068 dB at ss_hot, and up to 0.28 % and 0.31 dB on the mismatch samples,
against the project limits of 0.1 % and 0.05 dB.

The cause is the length of the record. The two pole pairs of the band edges
(182.6 and 217.9 kHz, radii 0.975 and 0.971) beat at 35 kHz, which takes 113
samples, and 56 samples cover less than half of that beat. Over so short a
record the fit can hardly tell the two pairs apart, so the small error that
every transient record holds decides where they land. What a fit of the
filter's own structure leaves in the CI records is 0.04 to 0.08 uV rms, and
0.14 uV on tt_sample_3. On the ideal model with 0.3 uV of white noise added,
the order-6 fit of 56 samples scatters by 0.95 % in f0 (standard deviation
over ten seeds), 64 samples bring that to 0.13 %, and 72 samples to
0.006 %. The free orders make it worse: orders 6 and 7 hold one and two poles
more than the filter and one slow mode need, and the noise places the spare
pole and its zero wherever it fits best. On the long tt record below, order
8 still reads f0 0.08 to 0.19 % high at 72 samples where orders 6 and 7
agree.

Both remedies are now used. The response is fitted with the filter's known
structure, an output-error model with the two pole pairs of the design as
the only poles of B/A, started from their designed positions. The pole near
z = 0.014 is folded into a numerator of delays 0 to 6 (FIT_TAPS = 6). The
free response of those poles, one slow real mode and a constant take up the
start of the record and the settling of bias and common mode. The pole
positions and the slow radius are found by Levenberg-Marquardt, and
everything else by least squares. The input is read from 7 periods ahead of
the record, so every numerator tap sees real input. The check fit has one
delay more and a ramp besides, and the spread printed is how far its f0 and
its gain at 200 kHz land from the main fit. The record is 72 samples (18
us), so the response deck must run to RESPONSE_START + 18.1 us at least
(22.6 us at a start of 4.5 us, 23.6 us at 5.5 us).

The spread still shows a real error. On the ideal model with a second slow
mode that the fit has no room for (50 mV at radius 0.97 beside 50 mV at
0.9), the main fit reads f0 0.37 % low and the spread reads 0.24 %. With one
slow mode and 0.3 uV of noise the fit reads f0 within 0.0001 % and the
spread is below 0.006 % and 0.004 dB. These cases are in
`python3 -m pytest -q tests`.

### Figures on the CI records

The figures below are offline refits, with `parlad/post.py` of this
attempt, of the response records that the CI rehearsal of commit fcb6deb
wrote. Those records end at 18.8 us and hold only 56 samples from the
current start, and 53 from a start 4 samples later, so they cannot show the
fit at its intended length. The refit figures of f0, gain and attenuation
are those from 4.5 us.

| record | f0 (kHz), CI / refit | passband (dB), CI / refit | att100 (dB), CI / refit | att400 (dB), CI / refit | spread, CI | spread, refit from 4.5 us | spread, refit from 5.5 us |
|---|---|---|---|---|---|---|---|
| tt | 200.597 / 200.411 | 0.279 / 0.277 | 31.24 / 31.18 | 31.85 / 31.85 | 0.168 %, 0.067 dB | 0.038 %, 0.018 dB | 0.522 %, 0.224 dB |
| ss_cold | 200.190 / 200.356 | 0.211 / 0.244 | 31.03 / 31.18 | 31.80 / 31.84 | 0.090 %, 0.027 dB | 0.038 %, 0.005 dB | 0.023 %, 0.003 dB |
| ss_hot | 200.447 / 200.066 | 0.249 / 0.199 | 31.49 / 31.08 | 31.84 / 31.79 | 0.271 %, 0.068 dB | 0.044 %, 0.026 dB | 0.031 %, 0.008 dB |
| tt_sample_1 | 200.284 / 200.182 | 0.234 / 0.256 | 30.70 / 31.09 | 31.81 / 31.83 | 0.137 %, 0.042 dB | 0.318 %, 0.169 dB | 0.832 %, 0.229 dB |
| tt_sample_2 | 200.182 / 200.201 | 0.243 / 0.244 | 31.30 / 31.05 | 31.81 / 31.81 | 0.277 %, 0.117 dB | 0.585 %, 0.267 dB | 0.912 %, 0.350 dB |
| tt_sample_3 | 199.875 / 200.214 | 0.121 / 0.340 | 31.00 / 31.47 | 31.67 / 31.90 | 0.271 %, 0.309 dB | 0.309 %, 0.330 dB | 0.008 %, 0.006 dB |

At 56 and 53 samples the new fit is
still not well determined on the mismatch samples, as the ideal model
predicts, and the changes of f0 and gain against the CI figures (up to
0.19 % and 0.22 dB) are the scatter of two poorly determined fits, not a
change of the filter.

### Figures on a long record

To see the fit at its intended length, the CI deck of tt was run by hand to
25 us (the deck of fcb6deb with only the stop time changed, ngspice on one
thread, 1322 s of CPU against 1017 s for the 18.8 us CI run). Its first
18.8 us repeat the CI record exactly (the order-6 fit of its first 56
samples reads 200.597 kHz again). The table below gives the refit of that
record for the current start and for a start 4 samples later.

| start | samples | f0 (kHz) | passband (dB) | att100 (dB) | att400 (dB) | spread |
|---|---|---|---|---|---|---|
| 4.5 us | 56 | 200.411 | 0.277 | 31.18 | 31.85 | 0.038 %, 0.018 dB |
| 4.5 us | 64 | 200.168 | 0.242 | 31.06 | 31.81 | 0.004 %, 0.002 dB |
| 4.5 us | 72 | 200.164 | 0.241 | 31.07 | 31.81 | 0.0002 %, 0.002 dB |
| 4.5 us | 80 | 200.165 | 0.241 | 31.07 | 31.81 | 0.0006 %, 0.0004 dB |
| 5.5 us | 56 | 200.110 | 0.232 | 31.08 | 31.80 | 0.040 %, 0.008 dB |
| 5.5 us | 64 | 200.163 | 0.241 | 31.07 | 31.81 | 0.004 %, 0.0001 dB |
| 5.5 us | 72 | 200.164 | 0.240 | 31.06 | 31.81 | 0.002 %, 0.002 dB |

From 64 samples on, every reading at either start lies within 0.004 % and
0.003 dB of the others, and f0 at 72 samples lies within 0.001 % of the
design (200.162 kHz). The tt figures of the CI rehearsal were therefore off
by +0.22 % in f0, +0.04 dB in passband gain, +0.17 dB in att100 and
+0.04 dB in att400. These are the changes that the longer record and the new
fit make at tt. At 72 samples the ARX fits of orders 6 and 7 agree as well
(0.002 %, 0.003 dB from 4.5 us), so the length is what matters most. The
known structure keeps the reading stable from 64 samples on, where the ARX
fits still differ by 0.025 %.

### Confirming run at ss_hot

One run of the response bench at ss_hot was made with this attempt's code,
`signoff sim signoff/parlad.toml response --corner ss_hot --samples 0`, from
a copy of the working tree whose response deck alone was changed to stop at
23.6 us (1269 s of CPU). That copy also held uncommitted changes of
`circuits/bias.spice` and `benches/harness.inc`, so its common-mode figures
differ from the CI rehearsal's, and its response figures are not a clean
comparison with the CI record either. The table below gives the bench's own
figures from 4.5 us and an offline refit of the same record from 5.5 us.

| start | samples | f0 (kHz) | passband (dB) | att100 (dB) | att400 (dB) | spread |
|---|---|---|---|---|---|---|
| 4.5 us (bench) | 72 | 200.147 | 0.214 | 31.08 | 31.81 | 0.0025 %, 0.0007 dB |
| 5.5 us (refit) | 72 | 200.146 | 0.215 | 31.09 | 31.81 | 0.0013 %, 0.0017 dB |
| 5.5 us (refit) | 64 | 200.149 | 0.214 | 31.08 | 31.81 | 0.030 %, 0.008 dB |

No transistor run has been made at ss_cold, ff_hot or on the mismatch
samples with the longer record. The response deck in the repository still
stops at 18.8 us, and the response bench fails with too few phase edges
until the deck is lengthened.
