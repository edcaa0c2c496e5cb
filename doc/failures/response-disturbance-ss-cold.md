# Disturbance in the ss_cold response record

The ss_cold response record held one sample about 12 uV off the structured
fit, the sample read at 16.65 us (the design review found it near 16.9 us as
36 uV in a plain ARX fit, which rang over the next five samples), twenty
times the fit residual of tt. The structured fit still
agreed with its check fit to 0.011% in f0 and 0.010 dB in gain.

## Probe

The response bench was run at ss_cold with `signoff sim
signoff/parlad.toml response --corner ss_cold` on commit b08a250, whose
response deck is that of 728a0a9. A copy of its deck recorded every node
voltage from 16.4 to 17.4 us (`.tran 2n 17.4u 16.4u 5n uic`, `save all`);
its output at the sampling instants was equal to the full run's to the
last printed digit, so the trajectory was the same.

Nothing happens in the circuit at that instant. The output is flat to
0.1 uV from about 2.5 ns before each p1e falling edge up to the edge's own
feedthrough, which is a few hundred microvolts in the first nanosecond.
At 3.0 V and -40 C, p1e leaves its high level about 0.5 ns before it crosses
half its swing, and each sample was read 0.5 ns before that crossing, so
by linear interpolation between the last flat timepoint and the first one
on the edge:

| sample at | last point before | first point after | sample against the flat level |
|-----------|-------------------|-------------------|-------------------------------|
| 16.40 us  | (none within 5 ns)| +0.165 ns         | 0.0 uV                        |
| 16.65 us  | -0.189 ns         | +0.074 ns         | +3.7 uV                       |
| 16.90 us  | -0.104 ns         | +0.165 ns         | -8.4 uV                       |
| 17.15 us  | -0.104 ns         | +0.166 ns         | -4.3 uV                       |

The edge at 16.65 us crossed 13.6 ps later than its neighbours and the
solver placed its points differently around it, so that sample took a
different share of the feedthrough: 12 uV against the others. In a 6 us
scratch run of the tt response deck of the same commit (output and p1e
saved at every timepoint), a sample read 0.5 ns ahead took 0.2 to 0.3 uV
from the edge, since p1e falls faster at 3.3 V.

## Fix

Every record of the whole filter (response, THD and trim) is now read
1.5 ns before the p1e crossing, inside the flat part at every corner. The
integrator step bench keeps its own 0.5 ns, read on its 0.5 ns steps.
Read again from the same ss_cold record:

| figure                 | read 0.5 ns ahead | read 1.5 ns ahead |
|------------------------|-------------------|-------------------|
| fit_residual_peak_uv   | 11.97             | 0.157             |
| fit residual, rms      | 0.0018 %          | 0.00008 %         |
| fit_f0_spread_pct      | 0.0106            | 0.0024            |
| fit_gain_spread_db     | 0.0101            | 0.0024            |
| f0                     | 200.159 kHz       | 200.147 kHz       |
| passband               | -0.025 dB         | -0.031 dB         |

The bench prints fit_residual_peak_uv at every corner, so a disturbance of
this kind shows.
