# Trim array charge read from an integrated probe current

The first trimarray bench integrated the probe current in .control with integ() over the time points that the transient kept. With a 1 ns print step the edge current, whose time constant is about 0.13 ns, was sampled too coarsely, and the span read -3.11 dB and +2.25 dB with a largest step of 0.50 dB instead of -2.89 dB, +2.29 dB and 0.226 dB. Linearizing to 25 ps gave the right figures but took 29 s of CPU.

Each probe current is now copied by a current-controlled source into 1 pF, so the simulator integrates the charge with its own method, and the charge is read where the meter voltage is flat, before and after each edge. The figures match the ideal ratios to 1e-4 and the run takes about 1.3 s.
