# CMFB reference replica did not match the OTA

The first bias block made vbias from a single PMOS diode of 20/1 um carrying
20 uA, 2.41 V at tt, while the OTA's common-mode loop needs 2.08 V on its top
PMOS sources. The SC common-mode feedback settles the output common mode at
vcm plus that difference, so the outputs sat about 0.33 V high.

vbias now comes from a self-cascode copy of the OTA's top source (2/1 um under
40/0.4 um) fed 10 uA from the reference, which lands within 7 mV of what each
OTA needs at every corner.

With the telescopic OTA the top PMOS sources run at 2 uA/um with their drains
held at vrp by the boosters, so that replica no longer applied: it would have
settled the output common mode 174 to 362 mV high. vbias is now made by a copy
of the new top source at 2 uA/um whose drain a matched cascode holds at vrp.
The clocked common-mode bench (`benches/ota_tran.sp`, run by hand at the four
corners) holds the output common mode within 6.5 mV of vcm.
