# KLU as the solver of the transient benches

ngspice 45 is built with KLU, and `[spice] options` in `signoff/dogla.toml` now selects it for every deck. The device evaluation of the PSP models takes most of a whole-loop run, so the solver only shortens the factor and solve steps, but it does so without moving the solution.

## Before and after

Both runs are scratch copies of commit 507179d, the loop bench at tt stopped at 60 µs (the search ends at 26.25 µs), run with `signoff sim` side by side while the machine carried other runs. Only the solver differs.

| figure | Sparse | KLU |
| --- | --- | --- |
| accepted and rejected time points | 45,648 and 16,372 | 45,650 and 16,419 |
| Newton iterations | 215,941 | 216,135 |
| elapsed time | 866.3 s | 785.3 s |
| device evaluation (load) | 705.7 s | 670.4 s |
| factor and solve | 90.9 s and 21.8 s | 43.9 s and 12.2 s |
| mean load voltage, 30 to 60 µs | 343.4134 mV | 343.4135 mV |
| mean VDD current, 30 to 60 µs | 0.53683 mA | 0.53683 mA |

Every `out` edge of the two runs lies within 10.6 ps (36 rising and 36 falling edges), and `cal_done` rises at the same instant. The run is 9 % shorter, of which 56 s come from the factor and solve steps and the rest from the load time, which moves with the load on the machine.

## The search decks keep Sparse

The cal, offset and vddfirst decks include `benches/search_solver.inc`, which raises the relative pivot threshold to 0.1 because that ended the runs that stopped with NaN at the decision edges of the search (`sim-pivot-threshold.md`). KLU does not take that threshold. In `signoff sim ... cal` with KLU and the delayed comparator swap (`cal-two-period-trials.md`), ss_cold samples 4 and 7 stopped on "timestep too small" at 16.03 µs and 10.82 µs, both about 200 ns into a hold, where cal_cmp swaps and fires. The deck of sample 4 with `pivtol=1e-10` added stopped at the same instant. The same deck with the Sparse solver ran to its end.

The include therefore selects the Sparse solver together with the threshold, so those three decks run as before. The loop, ripple and stress decks, which spend most of their time in the running loop, keep KLU.
