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

The tone runs are `signoff sim signoff/dogla.toml cal --samples 0` at those corners on the circuits of commit 470b8c8, before the fix below. The AC gains of τ1 were flat within 0.3 point from 10 to 200 kHz.

## Cause

OTA1 is a folded cascode with an NMOS input pair. The loop runs its inputs at the summing level 0.26·PVDD, 0.93 V at PVDD 3.6 V, while the search ramps it at about 0.73 V. XMB6, the diode that biases the PMOS cascodes, was long and narrow, and its gate-source voltage grows at 85 °C. At ff, 85 °C and VDD 1.08 V it left the fold sources 0.33 V and put the fold nodes at 0.75 V, so the input pair at 0.93 V had 0.08 V across it and left saturation. OTA1's gain with the bias cell fell from 77.1 dB at 0.76 V to 61.9 dB at 0.93 V, and its unity-gain frequency from 18.2 to 11.2 MHz. τ1 carries OTA1's bandwidth term on its noise gain of 5.8, and the search, which reads the ramp at 0.73 V, does not see it grow.

## Fix

- XMB6 is 2.5 µm wide instead of 1.5 µm. Its lower gate-source voltage raises the PMOS cascode gates, so the fold sources keep 0.24 V at ff, 85 °C and VDD 1.08 V and the input pair 0.15 V at a 0.93 V input. At ss_cold the fold sources still keep 0.15 V. In a scratch deck of the schematic ota_int with the bias cell at that crossing, OTA1's gain is 79.5 dB at 0.76 V and 78.1 dB at 0.93 V, and its unity-gain frequency 17.8 and 17.7 MHz. At ss_cold and tt the unity-gain frequency falls by about 3 %. The drawn core takes the wider device in place, and `signoff run signoff/int1_core.toml` passed on it in a scratch clone.
- The threshold divider is back at 0.8107 of vref. The shift of -1.5 % of `search-threshold-centring.md` was set from the step fits, and with the tones the searches ended about one code above the code nearest the target, with τ1 at +1.8 to +3.4 %.
- integ2 takes four extra bank units instead of three. The tones put τ2 1.4 to 2.1 % below τ1 at code 16 at tt, ss_cold, ff_hot and ff_hot_lowvdd, about one unit.

## Results

Cal bench, `signoff sim signoff/dogla.toml cal` at tt, ss_cold (with its 8 samples) and ff_hot and `signoff sim crossings/dogla.toml cal` at the four crossings, schematic with the extracted core, on the circuits and benches of commit b18469d. Its clean-clone CI gave the same worst figures at tt, ss_cold and ff_hot, -1.16 to +2.46 % over the samples and +1.69 % in row tau_ff_lowvdd.

| run | code | τ1 | τ2 | τ3 |
| --- | --- | --- | --- | --- |
| tt | 13 | +0.03 % | -0.34 % | +0.54 % |
| ss_cold | 3 | -0.01 % | -0.68 % | +0.37 % |
| ss_cold, 8 samples | 3 or 4 | -0.78 to +2.47 % | -1.16 to +1.16 % | +0.33 to +2.46 % |
| ff_hot | 27 | +0.99 % | +1.23 % | +1.86 % |
| ff_hot_lowvdd (ff, 85 °C, VDD 1.08 V, PVDD 3.6 V) | 27 | +1.60 % | +1.27 % | +1.69 % |
| ss_cold_hivdd (ss, -20 °C, VDD 1.32 V, PVDD 3.0 V) | 4 | +1.22 % | +1.17 % | +2.40 % |
| ss_cold_fastpassives | 28 | +1.30 % | +0.88 % | +1.45 % |
| ff_hot_slowpassives | 3 | +0.41 % | +0.91 % | +2.13 % |

With XMB6 alone, the crossing gave τ1 +2.81 %, and the ss_cold samples τ3 up to +4.44 %, which missed tau_mc. With the divider put back as well, τ2 fell to -3.62 % at one ss_cold sample, which the fourth unit of integ2 took up.

The codes moved down by one with the divider. ss_cold and its samples end at codes 3 and 4, at the three codes that cal_code_margin asks for, and ss_cold_fastpassives ends at 28 instead of 29.
