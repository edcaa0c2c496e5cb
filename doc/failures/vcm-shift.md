# VCM pumped off VDD/2 and then offset by its buffer

## 1 Divider alone

The bias block made VCM with two PMOS diodes of 1.9 uA and 24.6 pF of
decoupling, about 120 k of output resistance. From rest, the left plates of
the sampling capacitors and the step bench's loads carry the charge of every
output's common-mode error into VCM each period. At ss_cold the step bench
then found VCM at 2.66 V with VDD at 3.0 V, held there because each CMFB moves
its outputs to VCM. INT5 read a residual error of 7077 ppm, which looked like
a slow booster doublet but was its PMOS cascodes squeezed by the high common
mode. In the whole filter at tt VCM sat 85 mV low over the record.

## 2 Class-AB followers

VCM was then copied from the divider (vcmr) by class-AB followers at 10 uA of
rest current, as vcmi is, with 24.6 pF on the output. The step bench at
ss_cold then gave at most 157 ppm. The follower replicas inject 2.5 uA into
the divider and take 2.5 uA back out through mirrors of opposite type. With
the divider widened to 7.5 uA the response bench at tt read VCM 7.8 mV above
VDD/2 (2.4 mV at ss_cold before the widening), and the CI run read 7.7 mV at
tt and 6.2 mV at ss_hot, against the 5 mV of the project row vcm_shift.

## 3 Follower offset, and the error amplifier

The replica mismatch was not the cause. The bias block was run alone at each
corner with its five outputs loaded by NMOS diodes and 14 pF switched between
VCM and a source at VDD/2 at 4 MHz by ideal 300 ohm switches (scratch deck,
40 us transient, mean over the last 10 us). The divider held vcmr within
0.7 mV of VDD/2, while the followers put vcm 5.8 to 11.8 mV above vcmr. The
output devices XVON and XVOP run with about 1.6 V across them, while each
replica diode has only its own VGS, and at lengths of 0.45 um and 0.4 um the
extra drain voltage raises the two currents by different amounts. Moving the
switched load's source by 50 mV moved vcm a further 4.3 mV at tt, through
the followers' 1.5 k.

The replica diodes now meet at their own node (vcmset), and a PMOS-input
error amplifier drives that node until vcm equals vcmr. The amplifier draws
2.5 uA from the reference. Its pair is 2 um long, because its drains sit
about 1 V apart, and its NMOS load is a copy of the reference's cascoded
mirror, so both load drains match. With 7.5 pF on vcmset the loop crosses
unity near 400 kHz, well below the pole of the followers on vcm. The
followers and their drive are unchanged, so the plate packets are still taken
within a phase and the loop corrects only the mean. vcmr now drives only
gates.

The table below gives the bias block alone, before and after the change, with
the same scratch deck.

| corner | vcm - VDD/2 before (mV) | vcmr - VDD/2 before (mV) | vcm - VDD/2 after (mV) | supply current after (uA) |
|---|---|---|---|---|
| tt | 8.86 | 0.10 | -0.29 | 114.1 |
| ss_cold | 5.55 | -0.27 | -0.64 | 86.1 |
| ss_hot | 6.93 | 0.65 | 0.31 | 110.1 |
| ff_hot | 12.36 | 0.52 | 0.10 | 150.3 |

At the crossings (ss at -40 C and 3.0 V with bcs passives, ff at 85 C and
3.0 V with wcs passives, ff at -40 C and 3.6 V, ff with wcs passives at -40 C
and 3.0 V) the same deck gave -0.74, 0.15, -0.90 and -0.66 mV. With the
switched load's source moved by 50 mV either way, vcm moved by less than
0.03 mV at the four corners. A 20 uA load step on vcm pulled it 23 to 30 mV
down, and the loop returned it to within 1 mV of its set point in 1 to 2 us
without overshoot. These figures carry no mismatch. The amplifier pair's own offset now adds to
vcm in place of the followers' offset, and no mismatch run was made.

## 4 Whole filter

The response bench (`signoff sim signoff/parlad.toml response --samples 0`)
was run on one snapshot of the tree with the bias block before and after the
change, so that nothing else differs. The table below gives its figures.

| corner | bias block | vcm_shift_mv | vcm_ripple_mv | cm_in_start_mv | f0_khz | bw_khz | passband_db | power_mw | cpu_s |
|---|---|---|---|---|---|---|---|---|---|
| tt | before | 8.71 | 2.42 | 69.3 | 200.32 | 49.58 | 0.255 | 5.191 | 1125 |
| tt | after | -0.34 | 3.21 | 58.3 | 201.12 | 47.53 | 0.331 | 5.199 | 991 |
| ss_hot | before | 7.33 | 7.25 | 150.0 | 200.00 | 50.10 | 0.196 | 4.739 | 1072 |
| ss_hot | after | 0.08 | 8.08 | 138.9 | 199.99 | 50.16 | 0.191 | 4.746 | 990 |
| ss_cold | after | -0.77 | 5.25 | 94.3 | 200.07 | 49.98 | 0.196 | 3.611 | 1275 |
| ff_hot | after | 0.07 | 2.17 | 51.5 | 205.31 | 36.77 | 0.825 | 7.411 | 1248 |

The sampled differential outputs of the two designs differ by 0.44% rms at
tt and 0.41% rms at ss_hot. At ss_hot the two designs' f0 agree within
0.01 kHz, and each run's check fit lies within 0.04% and 0.013 dB of its
fit. At tt the check fits disagree by 0.11% and 0.03 dB before and by 0.19%
and 0.14 dB after. The 0.8 kHz move of f0 at tt is therefore more likely
the poorly determined fit than the circuit, because the outputs differ by as
much at ss_hot, where f0 did not move. This was not checked further.

ss_cold and ff_hot were run after the change only. The ff_hot run finished
without a timestep failure, but its fit is poorly determined (check fit
0.64% and 0.75 dB away) and its f0 of 205.31 kHz is outside the 196 to
204 kHz of the f0 row. Whether the bias block has any part in this was not
checked, because no run before the change exists at ff_hot.

The start-up bench (`signoff sim signoff/parlad.toml startup`) met its rows
at tt, ss_cold and ff_hot. vcm sat -0.35, -0.68 and 0.02 mV from VDD/2 at
the end of the 1 ms ramp, and its rail excursion stayed at 3 to 18 mV with the
new nodes added to its check in a scratch copy. The two start-up faults still
apply and fail startup_1us and startup_1ms at all four corners.

## 5 Mismatch

The CI rehearsal of commit 426124c ran the response bench on three mismatch
samples at tt, where the row vcm_shift is not judged: VCM read -6.6, -3.7 and
-10.9 mV from VDD/2, against -0.3 mV without mismatch. The error amplifier's
own offset lands on VCM in full, and its NMOS load (2 um by 2 um) and input
pair were sized for gain and headroom, not for matching. The next attempt
sizes the load and pair for an offset of about 1 mV (3 sigma) and adds a
mismatch row for vcm_shift with it.
