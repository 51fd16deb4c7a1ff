# cal_cmp: top plates still settling at ss_cold when the latch fires

With the preamplifier in place and the sampling capacitors raised to 486 fF, the calcmp testbench at ss_cold nominal put the trip point at -1.93 mV, against -0.07 mV at tt and -0.13 mV at ff_hot (schematic, `build/work/calcmp-v1`). The switches were still the 2u/4u transmission gates sized for 216 fF.

A scratch copy of the ss_cold deck with ap - an held at the threshold showed inp and inn equal while clk was low, and 1.17 mV apart 33 ns after the swap, just before the latch fires. At that moment tp was still 38 mV low and tn 100 mV high from the charge the swap moves between them.

The matching capacitors keep such a glitch common mode only if every top plate follows its source. At 1.08 V both devices of a gate on tp (near 0.52 V) have little overdrive, and the top that has just swapped onto tp lags the static one on the other side by a fraction of the 0.49 V it moved. Moving the swap 1 ns further behind the input resets gave -1.91 mV in a scratch copy of the ss_cold deck, so the resets were not the cause.

We doubled all sixteen sampling switches and the eight always-on copies (4u/8u, two fingers) and the two clock drivers behind them. In the same scratch deck the difference at the firing instant fell to 0.33 mV, and the full ss_cold deck put the trip point at -0.54 mV (the comparator without a preamplifier gave -0.65 mV). A second doubling gave 0.12 mV at the firing instant. We did not take it, because it doubles the clock load again.
