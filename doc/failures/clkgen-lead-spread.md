# Clock generator: early lead out of range at ss_hot

The first clock generator set the lead of the early phases with a chain of six long-channel inverters. Its lead was 2.9 ns at tt but 4.07 ns at ss_hot and 1.98 ns at ff with -40 C and 3.6 V, because the gate delay of the sg13_hv devices spreads about 2.1 to 1 between those crossings and the allowed lead of 2 to 4 ns spreads only 2 to 1.

The chain was replaced by one inverter driving an rppd resistor (about 22 kohm) into a cap_cmim capacitor (about 150 fF), followed by a second inverter. The passives move about 20% over the corners and the temperature coefficient of rppd is small, so the lead now stays between 2.26 ns (ff, bcs, -40 C, 3.6 V) and 3.75 ns (ss_hot).
