# Clock generator bench: operating point fails at ss_cold

At ss_cold the operating point of the clock generator failed after gmin and source stepping, and the transient was aborted with "timestep too small". The long chains of high-gain gates do not converge from the initial guess at -40 C.

The bench now skips the operating point (tran with uic) and ramps the supply from zero in 10 ns with the clock held low. The low clock forces phi1 low and phi2 high during the ramp, so every run starts from the same state, and all measurements are taken after 290 ns.
