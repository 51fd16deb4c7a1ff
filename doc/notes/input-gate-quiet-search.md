# A quiet input during the search

`pwm_in` now reaches the input level shifter through a kit AND gate (`sg13g2_and2_1`) with `en`, on the VDD side, so the level shifter, in_replica, x and xb stay still while the search runs. Before, they switched at every input edge, and 41 % of the time points of the search phase of a loop run sat within 5 ns of an input edge. pwm_in drives the upper input of the gate's NMOS stack and `en` the lower one, which keeps the stack node charged while the loop runs.

## Effect on the search

The T-switch shunts hold the far side of every input resistor while the search runs, so a switching x should reach the summing nodes only through stray capacitance. We checked that with a scratch copy of the cal bench at tt (commit 288fbab) in which x and xb switch from rail to rail at 768 kHz and 50 % duty through their 100 Ω sources until 19.7 µs, as an ungated replica would at zero input, and settle to pvdd/2 for the measurement.

| cal bench at tt, commit 288fbab | code | τ1 | worst error |
| --- | --- | --- | --- |
| x and xb still, as with the gate | 15 | 3.1912 µs | +0.3277 % |
| x and xb switching through the search | 15 | 3.1912 µs | +0.3279 % |

The five trials took the same decisions, and the ramps that the comparator read 150 ns after each trial differ by at most 0.014 %. An LSB at tt is about 1.7 % of τ, so τ after the search moves by about a thousandth of an LSB, far inside a tenth (0.17 %). The gate is kept for the time points it saves, not for the accuracy of the search.

## Skew of the x path

x lies outside the loop, so a difference between the rising and the falling delay of the x path moves the load offset, by about 2.3 mV per ns. The replica bench now has the gate ahead of its level shifter and prints `x_skew_ns`, the delay from pwm_in rising to x rising less that from pwm_in falling to x falling, with the own row replica_skew of at most 0.5 ns in magnitude. The offset bench prints the same figure from its running loop over its eight samples.

| replica bench, working tree before commit 1e8dc76 (`signoff sim`, schematic) | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| x_rise_ns | 1.451 | 2.004 | 1.242 |
| x_fall_ns | 1.653 | 2.230 | 1.428 |
| x_skew_ns | -0.202 | -0.226 | -0.186 |
