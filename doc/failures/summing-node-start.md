# Summing nodes slow to reach vcmi from rest

Every capacitor starts empty, so at power-up the summing nodes follow their
outputs, about 0.47 V above vcmi. The common mode of a summing node has no
active loop: only the switched right plates, which idle on vcmi, carry it
there, by the share of switched capacitance in each active phase. In INT2
that share is 73 of 369 units, so the error falls by about a fifth a period.
With the records starting at 3.0 us, INT2's summing nodes were still 247 mV
above vcmi at tt and the pair ran near triode at the start of the fitted
record.

The records now start at 4.5 us (response, trim) and the response record was
lengthened to 18.8 us, which brought the error to 97.6 mV at tt on the
schematic. With the drawn and extracted INT1 the CI rehearsal read 105 mV at
tt and 103 mV at ss_cold, over the 100 mV of the project rows
start_cm_in_record and trim_cm_in_start. A later start again costs CPU in
every whole-filter run. A start-up aid that presets the summing-node common
mode without touching the differential charge, or a larger switched share in
INT2, is the next attempt.

## Attempt 2: records started later

With the supplies rising in 20 ns (ff-hot-timestep.md) the start-up of the
summing nodes changed. At ss_hot they read 150 mV off vcmi at 4.5 us (INT4
and INT5 the worst), where the CI rehearsal of fcb6deb had read 59 mV with the
supplies stepped at time zero. Short hold decks of the trim bench at code 14
read 150.0, 116.8, 93.5 and 73.8 mV at 4.5, 5.0, 5.5 and 6.0 us at ss_hot,
and 104.9, 79.1, 59.3 and 44.9 mV at ss_cold, a fall of about 0.87 a period.

The response record now starts at 5.5 us and the trim reading at 6.0 us.
The response fit needs 72 samples (filter-fits-and-supply.md), so the
response deck runs to 23.6 us, and the trim deck still ends at 14 us. The
response bench then read 30.1 mV at tt, 82.9 mV at ss_hot and 27.7 mV at
ff_hot at the start of its record (`signoff sim` of the response bench by
hand, on the circuits and benches of commit 426124c). A start-up aid that presets the summing-node
common mode was not built. It would let the records start earlier and save
about 50 s of CPU a microsecond in every whole-filter run.
