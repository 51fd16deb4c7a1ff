# Loop and ripple runs stop at ff_hot (open)

At ff_hot the loop bench stopped at 63.4 us and the ripple bench at 64.9 us, both with "timestep too small" and the truncation error at the gate of the bridge PMOS (gp). Both were well past the search and running the loop, so the calibration path is not involved. At tt and ss_cold the same benches ran to the end.

The gate of the 8800 um bridge PMOS is driven by a 600 um inverter and swings 3.6 V in about a nanosecond at ff_hot, while the output swings through the body diodes during the dead time. We have not yet found which device gives the step that the integrator cannot follow. The no_skip and psrr rows stay in signoff/pending with their tt and ss_cold figures.
