# Cal testbench: K2 read 0.65, and the run went on long after the last step

The cal testbench printed k2 = 0.65 at every corner. It took the low-pass output's swing from a mean before the step on mid, but v3 was still settling from the reset release about 6 µs earlier, so the baseline moved under the step. The run also went on to 52 µs, 12 µs after its last step.

## Fit of each stage

Each stage is now fitted on its own over the whole window from 0.5 µs before the step to the end of the run, as a linear least-squares fit on integrals (`measure.integral_fit`):

| stage | fitted model |
| --- | --- |
| integrator 1 | v1 = ∫e/τ1 + b·t + c |
| integrator 2 | v2 = ∫v1/τ2 + b·t + c |
| low-pass | v3 = (K2·∫e − ∫v3)/τ3 + b·t + c |

Here e is mid minus its rest level. The free slope and constant take up OTA offsets and the settling from reset, so the step can follow the hand-over closely. K2 now reads 0.97 at tt and ss_cold (cal testbench, schematic).

The step on mid now comes at 27.5 µs, 1.3 µs after the search hands over, with 4 µs up and 4 µs down, and the run ends at 35.5 µs. With two-period trials (`cal-two-period-trials.md`) the step comes at 21 µs and the run ends at 29 µs. The log prints ngspice's analysis time (`rusage`), 105 s at tt and 102 s at ss_cold in `signoff sim` with both filters. The run is 32 % shorter in simulated time than the 52 µs of the first cut, and the second filter adds a few percent, since alone it runs 18 µs in under 4 s.

## Fixed code and T-switch

A second copy of the filter stages runs beside the first with the code held at 10000 and the loop enabled, released from reset with it. It gives τ1, τ2, τ3 and K2 at one code at every corner, and the gaps τ2/τ1 and τ3/τ1 that the shared code cannot correct. Its sum_net A takes mid through 10 Ω, and the drop gives the current of that input resistor and from it the resistance of its T-switch PMOS. The same PMOS in the calibration branches is read in the first ramp as a share of R.

## Middle-code error

tau_uncal is read from the first ramp. OTA1 lags the ramp by about 35 ns and catches up after drive falls, so the ramp is read 250 ns into the hold, as the comparator sees it. Read at the falling edge of drive it was 2.7 % too long at tt.
