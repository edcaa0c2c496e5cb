# No one-unit capacitor slip moves the centre frequency out of band

The planted circuit fault that the model must catch was first sought among
slips of one unit in a single capacitor count. The trim takes up any gain
error, so the slip has to move the centre frequency out of the
specification's band of 196 to 204 kHz. None of them does.

## 1 Figures

Every branch count of every integrator was moved by one unit either way
with parlad/design.py's equations (ideal OTAs, counts read by
parlad/model.py from circuits/int*.spice at typical). The filter is at
200.16 kHz without a slip. The largest moves are listed below.

| slip                           | f0         | move   |
|--------------------------------|------------|--------|
| INT4 delayed v1, 49 to 48      | 199.13 kHz | -0.51% |
| INT4 delayed v1, 49 to 50      | 201.18 kHz | +0.51% |
| INT1 direct i1, 62 to 63       | 200.97 kHz | +0.40% |
| INT2 direct i2, 73 to 74       | 200.85 kHz | +0.34% |
| INT5 delayed vx, 75 to 74      | 199.48 kHz | -0.34% |
| INT2 unswitched vo, 1 to 0     | 200.14 kHz | -0.01% |
| INT3 feedback, 2 to 1          | 200.15 kHz | -0.01% |

## 2 Cause

The centre frequency is set by the two resonator loops, whose counts are
all 49 units or more after scaling for noise, so one unit moves f0 by 0.5%
at most. The small counts (INT3's feedback of 2 units, INT2's unswitched
branch of 1 unit) are the C_L2 terms, which barely touch f0. A move of 2%
needs about four units in INT4's delayed branch.

## 3 Fault chosen

The planted fault is a transposed count instead: INT4's delayed branch from
v1 is drawn with 94 units in place of 49 (tests/faults/model_int4_transposed_count.patch).
On the model at tt (`signoff sim signoff/parlad.toml modeltrim --corner tt`
on a patched copy) it gives f0 = 238.25 kHz, and the trim runs to code 31
and still reads -6.57 dB, so row model_trim fails as well as a row that
holds modeltrim.f0_khz to 196 to 204 kHz.
