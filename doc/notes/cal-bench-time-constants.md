# Cal testbench: K2 read 0.65, and the run went on long after the last step

The cal testbench printed k2 = 0.65 at every corner. It took the low-pass output's swing from a mean before the step on mid, but v3 was still settling from the reset release about 6 µs earlier, so the baseline moved under the step. The run also went on to 52 µs, 12 µs after its last step.

## Tones

Once the search has handed over and the summing nodes have settled to their running level, x and out carry a differential error of two tones from 22 µs on, 40 mV at 50 kHz and 40 mV at 100 kHz, half on each. The post fits each tone's phasor over 25 to 43 µs (`measure.tone_phasors`), with a straight line on v1 for the offset that ramps it, a parabola on v2, and on v3 a constant and a decay whose time constant is searched for the smallest residual, since the low-pass stage starts a transient of its own when the tones start.

| stage | read from | figure |
| --- | --- | --- |
| integrator 1 | gain v1/e at 50 kHz | τ1 = 1/(2π · 50 kHz · magnitude of the gain) |
| integrator 2 | gain v2/v1 at 50 kHz | τ2, the same way |
| low-pass | gain v3/e at 50 and 100 kHz | K2 and the 3 dB time constant τ3 (`measure.low_pass`) |

Here e is x minus out. Near 50 kHz both integrators have a gain near one, so τ1 and τ2 are their unity-gain time constants, with OTA1's bandwidth term in them. Magnitudes do not depend on the lag of the summing units, which the step fits once had to take out. The run ends at 43 µs.

## Fixed code and T-switch

A second copy of the filter stages runs beside the first with the code held at 10000 and the loop enabled, released from reset with it, and takes the same tones. It gives τ1, τ2, τ3 and K2 at one code at every corner, and the gaps τ2/τ1 and τ3/τ1 that the shared code cannot correct. Its sum_net A takes mid through 10 Ω, and the drop gives the current of that input resistor and from it the resistance of its T-switch PMOS. The same PMOS in the calibration branches is read in the first ramp as a share of R.

## Middle-code error

tau_uncal is read from the first ramp. OTA1 lags the ramp by about 35 ns and catches up after drive falls, so the ramp is read 250 ns into the hold, as the comparator sees it. Read at the falling edge of drive it was 2.7 % too long at tt.
