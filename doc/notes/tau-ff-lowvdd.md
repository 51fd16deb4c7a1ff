# τ1 after the search at ff, 85 °C, VDD 1.08 V and PVDD 3.6 V

At ff devices, 85 °C, VDD 1.08 V and PVDD 3.6 V with bcs passives (the crossing ff_hot_lowvdd), τ1 after the search came out +6.47 %, beyond the ±4 % of the tau row. The search ended at code 28, as at ff_hot. The row tau_ff_lowvdd holds τ at that crossing.

## Why the benches passed

- The cal bench fitted each stage to a step on mid that came 1.3 µs after the hand-over, with a window opened 0.8 µs after it. The summing nodes then still settle from the calibration level (0.73 V) to the running level (0.93 V), with a time constant of about 0.5 µs, and v1 carries a tail from it that no straight line follows. The free slope and constant of the fit could not take it up, and τ1 read 2.5 to 3.6 points low: +2.89 % at the crossing.
- The crossing is not in CI.
- ota1_ac and core_ac feed ib from an ideal 5 µA source, which gives OTA1 more gain at ff and 85 °C than the bias cell does.

## The bench

The cal bench now reads each stage from two tones on x and out once the summing nodes have settled (`cal-bench-time-constants.md`). Against an AC run of the same netlist, the tones agree to 0.1 point for τ1 and τ2. The AC runs were scratch decks of the whole cal netlist with the logic's lines tied to the code that the search found and a DC servo on mid that held v2 at 0.1 V. They cannot stand in the bench, because d_cosim runs the logic once and a second analysis in the same run fails.

| schematic, code | AC: τ1, τ2, τ3, K2 | tones: τ1, τ2, τ3, K2 |
| --- | --- | --- |
| tt, 14 | +1.59 %, -0.38 %, +2.25 %, 0.9712 | +1.59 %, -0.37 %, +2.26 %, 0.9713 |
| ff_hot, 28 | +2.10 %, +1.20 %, +3.50 %, 0.9733 | +2.10 %, +1.21 %, +3.28 %, 0.9724 |
| ff_hot, VDD 1.08 V, 28 | +6.44 %, +1.28 %, +3.05 %, 0.9665 | +6.47 %, +1.27 %, +3.06 %, 0.9667 |

The tone runs are `signoff sim signoff/dogla.toml cal --samples 0` at those corners on the working tree of this change. The AC gains of τ1 were flat within 0.3 point from 10 to 200 kHz.

## Cause

OTA1 is a folded cascode with an NMOS input pair. The loop runs its inputs at the summing level 0.26·PVDD, 0.93 V at PVDD 3.6 V, while the search ramps it at about 0.73 V. XMB6, the diode that biases the PMOS cascodes, was long and narrow, and its gate-source voltage grows at 85 °C. At ff, 85 °C and VDD 1.08 V it left the fold sources 0.33 V and put the fold nodes at 0.75 V, so the input pair at 0.93 V had 0.08 V across it and left saturation. OTA1's gain with the bias cell fell from 77.1 dB at 0.76 V to 61.9 dB at 0.93 V, and its unity-gain frequency from 18.2 to 11.2 MHz. τ1 carries OTA1's bandwidth term on its noise gain of 5.8, and the search, which reads the ramp at 0.73 V, does not see it grow.
