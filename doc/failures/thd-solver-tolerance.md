# Looser solver tolerances corrupted the THD reading

The first attempt of every whole-filter transient was given looser
tolerances to save CPU, on figures from 4 us and 14 us records at tt, ss_hot
and ff_hot, where the sampled output moved by at most 0.2 mV and the trim
reading by at most 0.0044 dB.

- trtol 20 (with the voltage and current tolerances below): the THD record
  at ss_hot (`signoff sim ... thd --corner ss_hot`) had one falling edge of
  p1e 0.28 ns off the 4 MHz grid, and the bench refused the record. The
  phase edge is resolved by only three time points at that tolerance.
- trtol 14 with vntol 10 uV and abstol 0.1 nA: the CI rehearsal of commit
  f2ffc0c read THD -74.8 dB at ss_hot and -67.3 dB on tt_sample_3, where
  trtol 14 alone read -86.1 dB at ss_hot (by hand, commit f2ffc0c's circuits
  before the code-pin capacitors) and -85.4 dB on tt_sample_3 (the same
  sample's header and cells, run by hand). A harmonic at -67 dB of 1.64 Vpp
  is 0.35 mV, so the looser tolerances left errors of that size in the tone
  while the trim and response figures, which are read at the fundamental,
  moved by less than 0.005 dB.

The first attempt is back at trtol 14 alone. The THD rows held in both
cases (limit -60 dB), but a THD figure near -70 dB was set by the solver and
not by the circuit.

With trtol 14 alone, the CI rehearsal of commit d2ba1e2 read -85.4 dB on
tt_sample_3 again, but -76.6 dB at ss_hot, against -86.1 dB by hand before
the code pins got their 100 fF, which carry no signal. So a THD figure below
about -75 dB is not resolved by these records even at trtol 14, and the
ss_hot figure should be read as better than about -75 dB.
