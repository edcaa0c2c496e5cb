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
