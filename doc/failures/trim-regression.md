# Trimmed gain missed at ss_hot and on one mismatch sample

In the CI rehearsal of fcb6deb the trim bench picked code 16 at the trim
point for the ss process and read +0.46 dB with that code at ss_hot. On
tt_sample_3 it read +1.21 dB at code 15, picked code 8 and read -0.34 dB
with it at the trim point itself. Rows gain_trimmed and gain_trimmed_mc were
missed. The first landing had met both with the schematic INT1 and the
designed denominator.

## 1 Cause

The reading fitted a fifth-order denominator to 30 samples from 4.5 us and
deflated the record with it. The tone at 200 kHz lies 18 kHz from each of
the two slow pole pairs, and the free response is still about 60 % of the
tone at the first sample, so a record of 7.5 us cannot tell the pairs from
the tone. The fit moved the pairs by up to 3 kHz, and a pair moved by 1 kHz
moves the deflated reading by about 0.1 dB (checked on the ideal filter with
the designed numerator). The filter itself was not at fault.

The table below compares the old reading of every CI record with the
fitted pole pairs and with the new reading of section 3 (designed poles,
quadratic drift, 30 samples from 5.0 us, since the CI records end at
12.5 us). The designed pairs are 0.9750 at 182.6 kHz and 0.9705 at
217.9 kHz.

| record (CI, fcb6deb)     | code | old reading | fitted lower pair | fitted upper pair | new reading |
|--------------------------|------|-------------|-------------------|-------------------|-------------|
| tt pick                  | 15   | +0.037 dB   | 0.9755, 181.3 kHz | 0.9718, 218.0 kHz | +0.239 dB   |
| tt_sample_1 pick         | 15   | -0.006 dB   | 0.9752, 180.8 kHz | 0.9722, 217.8 kHz | +0.236 dB   |
| tt_sample_2 pick         | 15   | +0.047 dB   | 0.9794, 183.2 kHz | 0.9700, 220.6 kHz | +0.245 dB   |
| tt_sample_3 pick         | 15   | +1.211 dB   | 0.9694, 179.8 kHz | 0.9698, 216.6 kHz | +0.227 dB   |
| tt_sample_3 hold         | 8    | -0.335 dB   | 0.9722, 180.5 kHz | 0.9702, 217.0 kHz | -1.006 dB   |
| ss pick (3.3 V, 27 C)    | 15   | -0.098 dB   | 0.9785, 182.1 kHz | 0.9711, 219.5 kHz | +0.205 dB   |
| ss_hot hold              | 16   | +0.460 dB   | 0.9742, 182.7 kHz | 0.9701, 217.5 kHz | +0.370 dB   |
| ss_cold hold             | 16   | +0.067 dB   | 0.9773, 181.6 kHz | 0.9719, 218.8 kHz | +0.365 dB   |
| ff pick (3.3 V, 27 C)    | 15   | -0.259 dB   | 0.9806, 181.7 kHz | 0.9717, 220.4 kHz | +0.291 dB   |
| ff_hot hold              | 17   | -0.279 dB   | 0.9845, 181.9 kHz | 0.9728, 222.1 kHz | +0.625 dB   |

The two tt_sample_3 records differ by 1.233 dB in the new reading, where
codes 15 and 8 differ by 1.230 dB. Moving the first sample from 3.4 us to
5.4 us changed the new reading by at most 0.023 dB on any record. Before
3 us the tt_sample_3 record departs from the linear model by up to 15 mV, a
start-up that the other samples do not show.

## 2 True gain

Two runs of the trim deck were carried to 30 us, with the CI headers and
cells of fcb6deb and the supplies rising in 20 ns (benches/harness.inc of
the lead): tt_sample_3 at 3.3 V and code 15, and ss_hot at code 16. The
true gain was taken from a fit of the tone, a quadratic drift and both pole
pairs with radius and frequency free, over 100 samples from 5 us to 30 us.
The fitted pairs came within 0.1 kHz and 1e-4 in radius of the designed
ones, and the gain moved by less than 0.001 dB for any first sample from
5 us to 14 us. The table below gives the readings of the same runs.

| run (30 us)              | true gain  | new reading, first 14 us | old reading, 30 samples from 4.5 us | plain DFT, 25 to 30 us |
|--------------------------|------------|--------------------------|-------------------------------------|------------------------|
| tt_sample_3, code 15     | +0.240 dB  | +0.243 dB                | +0.041 dB                           | +0.605 dB              |
| ss_hot, code 16          | +0.377 dB  | +0.374 dB                | +0.402 dB                           | +0.754 dB              |

The new reading was taken from 5.0 us here and gives the same figures to
0.0001 dB from 6.0 us. A plain reading of the steady tone is not available
within 30 us, because the free response is still about 5 % of the tone at
30 us.

## 3 Fix

The trim reading (parlad/trim.py, tone_gain_db) now fits the sampled output
with the 200 kHz tone, the free modes at the designed poles
(parlad/design.py) and a quadratic drift, over every sample from 6.0 us to
the end of the record at 14.0 us (32 samples). The input tone is fitted over
the same samples. No pole is fitted. With the two pairs freed as well, the
same fit moved by more than 1 dB on every CI record as the first sample
moved from 3.4 us to 5.4 us. The drift terms take up a mode outside the
design, such as common mode leaking into the difference, within 0.01 dB in
the tests. The summing nodes are read at 6.0 us for trim_cm_in_start.

The remaining error is set by how far the true poles lie from the design.
In both runs of section 2 they lay within 0.1 kHz, which costs less than
0.01 dB. No other corner was run long enough to tell. The unit tests hold
the reading within 0.03 dB with the feedback of every integrator 0.2 %
high, which moves the pairs by 0.3 to 0.5 kHz.

## 4 Results

The bench runs below were made with the first sample at 5.0 us (36
samples), before START moved to 6.0 us. The bench was run from a snapshot of the tree at 4152cb0 with the lead's
benches/harness.inc and the new parlad/trim.py, with the cells of the CI
rehearsal (extracted INT1). The table below gives its figures. Every run
completed at its first attempt.

| corner      | pick_db   | code | gain_db   | cm_in_start_mv | command                                                                   |
|-------------|-----------|------|-----------|----------------|---------------------------------------------------------------------------|
| tt          | +0.243    | 14   | +0.079    | 50.2           | signoff sim signoff/parlad.toml trim --corner tt --samples 3 -j 2          |
| tt_sample_1 | +0.237    | 14   | +0.073    | 62.0           | same run                                                                  |
| tt_sample_2 | +0.245    | 14   | +0.081    | 56.1           | same run                                                                  |
| tt_sample_3 | +0.243    | 14   | +0.079    | 55.7           | same run                                                                  |
| ss_hot      | +0.207    | 14   | +0.048    | 116.8          | signoff sim signoff/parlad.toml trim --corner ss_hot --samples 0          |

Rows gain_trimmed and gain_trimmed_mc were met in both runs. Row
trim_cm_in_start was met at tt and on the samples and missed at ss_hot,
where the hold run read 116.8 mV at 5.0 us (57.2 mV in the pick run). The
30 us run at ss_hot of section 2 read 150.7 mV there with code 16, where the
CI hold run had read 59.5 mV at 4.5 us with the supplies stepped at time
zero. Each whole-filter run of 14 us took 750 to 950 s of CPU. The pick on
tt_sample_3 read +0.243 dB, the same as the first 14 us of its 30 us run,
against a true gain of +0.240 dB. The untrimmed gain at the trim point is
about +0.24 dB on every tt sample, so code 14 is picked where code 15 was
picked before.

ss_cold and ff_hot were not run with the new reading. Their CI records,
read anew and scaled by the code ratio, give code 14 for the ss process
(ss_cold about +0.04 dB) and code 13 for the ff process (ff_hot about
-0.03 dB). These are estimates, not bench figures.

Between a first sample at 5.0 us, 5.5 us and 6.0 us (36, 34 and 32
samples) the reading of every record of both runs moved by at most
0.0003 dB, and every pick kept code 14. START was therefore moved to
6.0 us, which only moves the instant at which the summing nodes are read,
since the deck runs to 14 us either way. Two short runs of the hold deck
at code 14 to 6.1 us read the worst summing node (INT5, then INT4) as
below. The bench was not rerun with START at 6.0 us.

| corner (code 14) | 4.5 us   | 5.0 us   | 5.5 us  | 6.0 us  |
|------------------|----------|----------|---------|---------|
| ss_hot           | 150.0 mV | 116.8 mV | 93.5 mV | 73.8 mV |
| ss_cold          | 104.9 mV | 79.1 mV  | 59.3 mV | 44.9 mV |

## 5 Open

The reading now starts at 6.0 us. The unit test of the earlier reading, with
the centre 1% low and the damping of the ideal model cut to 0.8, is kept as a
listed miss: the designed poles read that filter 0.21 dB off, against
0.01 dB. The corners and samples run so far lie within 0.1 kHz of the
design, where the error is below 0.01 dB, and the response bench reports
f0 within 0.02% of the design at tt, ss_hot and ff_hot (by hand). A fit that also frees a common frequency scale and a common radius scale
of the designed pole pairs was tried offline on the same ideal records. It
read that filter 0.12 dB off, a filter with every feedback 1% low 0.05 dB
off, and the record with a slow mode at radius 0.86 0.04 dB off (0.01 dB
with the designed poles), so it was not taken. A longer record, which lets
the free response decay, remains the plain remedy, at about 50 s of CPU a
microsecond in each of the fourteen trim runs.
