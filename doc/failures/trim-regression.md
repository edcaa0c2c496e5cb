# Trimmed gain missed at ss_hot and on one mismatch sample

In the CI rehearsal of this revision the trim bench picked code 16 at the
trim point for the ss_hot process and read +0.46 dB with that code at
ss_hot, and on tt_sample_3 it picked code 8 and read -0.34 dB with it at the
trim point itself, where the other samples kept code 15 within 0.05 dB. The
first landing met the row everywhere with the schematic INT1 and the
designed denominator.

Three things changed at once: the denominator is fitted from the trim record
itself (R2), the record starts at 4.5 us while the summing nodes are still
about 105 mV off vcmi (summing-node-start.md), and INT1 is the extraction of
its layout, whose trim units carry about 4 % of fringe each. A pick that
lands 7 codes away from its own hold run on the same sample points at the
reading and not at the filter: the response bench on that sample read a
passband of +0.12 dB. The response fit and the tone reading also disagree
by 0.24 dB at tt. Neither was resolved in this revision; the next attempt
compares the fitted and designed denominators on the same records and moves
the trim record past the summing-node start-up.
