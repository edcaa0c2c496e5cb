# VCM pumped off VDD/2 and then offset by its buffer

The bias block made VCM with two PMOS diodes of 1.9 uA and 24.6 pF of
decoupling, about 120 k of output resistance. From rest, the left plates of
the sampling capacitors and the step bench's loads carry the charge of every
output's common-mode error into VCM each period. At ss_cold the step bench
then found VCM at 2.66 V with VDD at 3.0 V, held there because each CMFB moves
its outputs to VCM. INT5 read a residual error of 7077 ppm, which looked like
a slow booster doublet but was its PMOS cascodes squeezed by the high common
mode. In the whole filter at tt VCM sat 85 mV low over the record.

VCM is now copied from the divider (vcmr) by class-AB followers at 10 uA of
rest current, as vcmi is, with 24.6 pF on the output. The step bench at
ss_cold then gave at most 157 ppm. The follower replicas inject 2.5 uA into
the divider and take 2.5 uA back out through mirrors of opposite type, and
their mismatch moves vcmr. With the divider widened to 7.5 uA the response
bench at tt read VCM 7.8 mV above VDD/2 (2.4 mV at ss_cold before the
widening), against the 5 mV of the project row vcm_shift. A follower pair
whose replicas do not load the divider, or a divider of rppd resistors with
more current, is the next attempt.
