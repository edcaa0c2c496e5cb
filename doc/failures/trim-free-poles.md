# Trim reading with free poles, and a pick that fell short

The trim reading fitted the 200 kHz tone of its record with the free modes
taken at the designed poles. On the ideal filter with the centre moved by
-2% and +2% it read the gain 0.21 dB low and 0.13 dB high, and the code that
it picked was one off. The reading now fits the two band-edge pole pairs as
well, started from the poles of the setting that the caller passes. Two
things did not work at first.

## 1 Record length

The first free-pole reading kept the record of 6 to 14 us (32 samples). It
read the ideal records with the centre moved within 0.001 dB, but a 30 us run
of the trim deck at tt and code 15, read over 6 to 14 us, gave +0.87 dB where
the whole 30 us gives +0.009 dB. The pairs sit 17.5 kHz either side of the
tone and decay with a time constant of about 10 us, so over 8 us their free
response and the tone differ by less than a fifth of a beat period. The
residual of that record is about 0.1 uV rms, and a linearised estimate on the
ideal filter gives about 5 dB of gain error for each microvolt of residual at
14 us, 0.005 dB at 20 us and 0.0007 dB at 24 us. A quadratic drift in place
of the slow mode read the 14 us record of tt_sample_3 (the unit test's case)
2.7 dB off the gain of its 30 us run.

Two 30 us runs of the trim deck at tt were made by hand on one thread each
(1037 s and 1041 s of CPU): code 15 as built, and code 15 with the stimulus of
the shifted case. The table below gives the free-pole reading against the
end of the record, with the first sample at 6.0 us, and its largest distance
from the 30 us reading over first samples of 5.5, 6.0 and 6.5 us.

| end of record | samples | tt, code 15 | largest distance | shifted, code 15 | largest distance |
|---------------|---------|-------------|------------------|------------------|------------------|
| 14 us         | 32      | +0.873 dB   | 0.98 dB          | +1.454 dB        | 0.019 dB         |
| 18 us         | 48      | +0.040 dB   | 0.031 dB         | +1.449 dB        | 0.005 dB         |
| 20 us         | 56      | +0.009 dB   | 0.004 dB         | +1.454 dB        | 0.003 dB         |
| 22 us         | 64      | +0.009 dB   | 0.0002 dB        | +1.453 dB        | 0.0009 dB        |
| 30 us         | 96      | +0.009 dB   |                  | +1.452 dB        |                  |

The record now runs to 22 us, 64 samples from 6.0 us. On this machine a run
costs about 35 s of CPU a microsecond, so each trim run takes about 280 s
more. A fitted pair that lands more than 5% in frequency or 0.01 in radius
from its start fails the reading. With the narrow poles as the start, a
record of the wide setting (pairs at 166.7 and 240.2 kHz) fails this way, and
with the wide poles it reads within 0.001 dB.

## 2 Pick under a capacitance beside the input branch

The pick takes the gain to follow C0 + code, with C0 = 38 units and the
wiring beside the drawn input branch (10.3 fF, 1.47 units of 7.00 fF). The
shifted case adds ten units beside each input branch. The gain then follows
C0 + 10 + code. On the 30 us record above the pick read +1.453 dB and chose
code 7, which by the pick's rule lowers the gain by 1.38 dB, while the
filter lowers it by 1.15 dB. The held gain would be about +0.30 dB, at the
edge of the specification's window.

A first fix read the gain again at the trim point with the first code, took
the C0 that the branch really has from the ratio of the two readings (49.4
units on the ideal filter against 49.47) and picked again, which gives code 5
and about -0.01 dB. That was three rounds of runs one after the other on the
shifted case (pick, second reading, hold), the longest chain of the CI run.

The pick cannot tell the two causes of a gain error apart from the reading at
code 15 alone: an error that scales the whole gain (capacitor ratios, OTA
gain) is undone by the code of the pick's rule, and an error from capacitance
beside the input branch needs the code 15 - (C0 + 15)(10^(g/20) - 1), code 5
at +1.452 dB where the first rule gives 7. The procedure now reads both codes
at the trim point side by side in its second round, picks again from the
reading at the code farther from 15 and the one at 15, and runs the picked
code only if neither reading was made at it. On the shifted case the two
readings are at codes 7 and 5, the pick again gives 5, and that reading is
already the hold at the trim point: two rounds. When the first pick keeps
code 15 no further run is made, as before; away from the trim point each
reading at the trim point goes side by side with a hold run at the corner.
