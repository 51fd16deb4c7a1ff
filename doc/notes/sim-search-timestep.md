# Runs stop on "timestep too small" during the start-up search (closed)

In the first sign-off run the cal bench stopped at tt (12.6 us), at ff_hot (6.9 us) and in five of its eight mismatch samples at ss_cold, each time with "timestep too small" and no cause recorded. Most stops fell on a clock edge of the search or about 35 ns after a falling one, where the calibration comparator fires.

We found two circuit causes:

- The calibration comparator was clocked in every low half of clk outside the ramp, also in reset, SHORT and FINISH, while integrator 1 was shorted. Its clock gate is now a NOR4 that includes short1, so it fires only in HOLD.
- cmp_ct sat undecided through the whole search with both integrators in front of it shorted (`cmp_ct-dither-in-calibration.md`). It is now held with q low until the loop runs.

With the NOR4 gate alone, a scratch copy of the cal deck at tt ran its whole 52 us in 96 CPU-seconds, where the landed design stopped at 12.6 us after about 180 seconds. The offset deck at ss_cold and the vdd-first deck at ff_hot ran to their end only once cmp_ct was held as well. The cal bench at the other corners and samples is reported in the README's results.
