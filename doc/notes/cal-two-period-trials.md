# Two-period trials and the delayed swap of cal_cmp

Each trial of the search now takes two clock periods instead of three, so `cal_done` rises at 19.73 µs in every whole-loop bench (reset released at 3.0 µs), against 26.25 µs before.

| period | clk high | clk low |
| --- | --- | --- |
| first | ramp (`drive` high) | ramp |
| second | hold, cal_cmp clocked | integrator 1 shorted |

The logic keeps or clears the bit at the falling clk edge in the middle of the second period, sets the next bit at the same edge, and shorts integrator 1 for the rest of that period. The first trial still follows a whole period of short after reset. The clock gate of cal_cmp is now a kit NOR4 of the inverted clk, `drive`, `en` and `short1`, so the comparator is clocked only while clk is high in a hold, and its clock cannot rise before `drive` has fallen. cal_cmp's SR latch keeps q for its firing delay after the clock falls, so the answer is steady across the edge at which the logic reads it.

The bank is sized so that the search reaches code 0 or 31 only when the time constant lies at or beyond the end of the trim range, where the search cannot tell the two apart. The logic then raises `cal_limit`, a new top port, with `cal_done`, and the cal bench prints it.

## The comparator read a lagging ramp

In the first version the comparator swapped as soon as its clock rose, about 1 ns after `drive` fell. OTA1 lags the ramp by about 35 ns (`integ1-bandwidth-tau.md`), so it read the ramp short, by 2.8 % at tt, 3.5 % at ss_cold and 2.2 % at ff_hot against the value held 250 ns later (ramp at the end of `drive` over the held ramp, read from the trials of the runs below). The search then kept too large a capacitor at every corner.

| run (`signoff sim ... cal`, schematic with the extracted core) | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| swap as drive falls, threshold as before (0.7989 vref) | code 13, τ -3.03 % | code 2, -6.06 % | code 26, -2.91 % |
| swap as drive falls, threshold 3.2 % lower (0.7733 vref) | code 15, +0.33 % | code 4, -2.04 % | code 29, +1.84 % |

The lower threshold brought tt and ss_cold back to the codes and time constants of the landed design, but ff_hot ended at code 29, two codes from the top (cal_code_margin needs 3), while ss_cold samples 3 and 6 ended at code 3. The lag is longest at ss_cold, where OTA1 is slowest, so a fixed threshold cannot take it out at both ends of the trim range, which has no code to spare.

## Fix

cal_cmp waits about 120 ns after its clock rises before its resets open and its capacitors swap. The clock passes a minimum inverter into 100 kΩ of rppd and 1.7 pF of cap_cmim and three more inverters (`wait_p`). The first inverter of the clock chain becomes a NAND of clk and `wait_p`, so the rising edge waits for the delay and the falling edge, which resets the comparator, does not. Each new node carries a small capacitor, as the firing chain does (`sim-newton-runaway.md`). The threshold goes back to 0.7989 vref.

The first version had one inverter after the RC. Its slow edge on `wait_p` made the NAND open the resets slowly, and the trip point over the eight samples at tt spread to -1.38 to +0.38 mV, outside the ±1.2 mV of calcmp_offset (`signoff sim signoff/dogla.toml calcmp`). Two more inverters, the last twice the minimum width, give the NAND a sharp edge, and the same run then gave -0.79 to +0.48 mV (σ 0.43 mV) with no wrong decision at any corner. The landed comparator gave -0.45 to +0.30 mV, so the delay still costs some of the margin of that row, and we have not found which part of the clock path does it.

The decision now follows the ramp by about 150 ns, against 650 ns when the comparator was clocked in the second half of a three-period trial, so OTA1's input offset integrates over a shorter hold.

| run (`signoff sim ... cal`, schematic with the extracted core) | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| swap 120 ns after drive falls, one inverter after the RC, KLU | code 15, τ +0.33 % | code 4, -2.04 % | code 28, -0.61 % |
| the same with three inverters after the RC, Sparse in the search decks | code 15, τ +0.33 % | code 4, -2.04 % | code 28, -0.61 % |

These are the codes and worst errors of the landed design to within 0.04 %. In the first of these runs two of the eight ss_cold samples stopped at the swap, on the KLU solver (`sim-klu.md`), so the search decks keep the Sparse solver. In the second, all eight samples ended at code 4, with the worst error from -3.00 to -1.14 % (tau_mc), against -2.89 to +1.37 % at codes 4 and 5 in the landed design.

