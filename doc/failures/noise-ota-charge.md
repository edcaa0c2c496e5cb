# OTA noise estimate counted noise that no capacitor keeps

The first noise estimate froze each OTA's output noise as a charge Cf v on its
feedback capacitor at the end of both phases, which gave 527 uV of OTA noise
and 60.2 dB of dynamic range at tt and 85 C. In the hold phase of an
integrator its summing node keeps its charge, so that noise is not stored.

The estimate now freezes beta v on the capacitors that leave the summing node
at the end of the phase and v on every capacitor that samples the output,
each into the integrator that it feeds, and adds the output OTA's phi1 noise
to the output sample directly.
