# THD bench read the distortion before the tone had built up

The THD bench started a 0.4 V (a side) tone at 200 kHz from rest and read
the distortion over 6 to 16 us, later over 6 to 11 us, with the free
response of the filter removed by deflation. Deflation gives the steady
amplitude of the fundamental, and the bench printed 1.60 Vpp. But the
waveform in that window was still building up: a run at tt had a
differential output of 0.47 to 1.09 Vpp peak to peak between 6 and 12 us, so
the harmonics were those of a smaller swing than the 1.6 Vpp of the
specification.

Cause. The slowest poles of the filter lie at the band edges with radius
0.975 in z, a time constant of about 10 us, and the ideal response to a tone
from rest comes within 6% of its steady swing only after about 14 us. An
input shaped to reach the steady state sooner was tried on the ideal model:
it needed three to five times the input swing and drove the inner
integrators to twice their steady swing, so it was not used.

Fix. The window starts at 14 us and spans one period of 200 kHz (20
samples), over which the harmonics up to 1.8 MHz are orthogonal; the run is
19.3 us long. The bench prints the peak-to-peak swing of the window itself
as window_vpp beside the steady amplitude out_vpp, and the unit test on the
ideal model checks that the two agree within 10%. In the CI rehearsal of
commit 6328115 the window's swing at tt was 1.47 Vpp against a steady 1.60
Vpp, so the input was raised from 0.40 to 0.45 V peak a side, and the
project row thd_swing holds the window's swing at 1.6 Vpp or more at every
corner. The inner nodes v1 and i1 swing up to 1.25 times their steady
amplitude in that window (ideal model), so the reading errs on the side of
more distortion.
