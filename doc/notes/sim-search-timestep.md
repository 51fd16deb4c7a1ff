# Runs stop on "timestep too small" during the start-up search (open)

In the sign-off run the cal bench stopped at tt (12.6 us), at ff_hot (6.9 us) and in five of its eight mismatch samples at ss_cold, each time with "timestep too small" and no cause recorded. Two offset samples stopped in the same phase. Several stops fall at a clock edge of the search or about 35 ns after it, where the calibration comparator fires its latch, and a node dump at one stop, taken while a second version of the comparator was being drawn, showed its firing delay chain switching. The loop bench passed the same phase at tt and ss_cold.

A copy of the tt cal deck with backward Euler (gear with maxord 1) ran past 12.6 us and 18.4 us, where the default and trapezoidal runs stopped, but it ran four times slower and was stopped by hand at 21.7 us. We have not adopted it. The next step is a calibration comparator whose decision does not hinge on an RC-timed latch, followed by the offset work in cal_cmp-low-offset-attempt.md.
