# Output offset near -10 mV at ss_cold (closed)

The offset bench of the first sign-off run gave -10.1, -9.7, -16.8, -10.6, -18.6 and -5.8 mV at the load in the six of its eight samples at ss_cold that finished. The spread sat around a common part near -10 mV, which left little of the 15 mV budget for mismatch.

## Cause

Most of the common part was the measurement, not the circuit. The mean over the window was taken between the first and last simulator points inside it, not between its edges. With points up to a few tens of nanoseconds apart away from the edges, the window was short by up to about 80 ns, and the load voltage carries the carrier ripple of the coil current, about 1.7 V peak to peak across the 32 ohm receiver. A window that is not a whole number of carrier periods then moves the mean by several millivolts, in a direction set by where the last point happened to fall.

We split the offset of the nominal run at ss_cold into its parts, from a scratch copy of the offset deck that also saved x, xb and both summing-node pairs (schematic, with the comparator hold of `cmp_ct-dither-in-calibration.md`):

| quantity over the 20-period window | old mean | mean to the window edges |
| --- | --- | --- |
| load, recv - mid | -5.0 mV | -2.5 mV |
| out - mid | -7.5 mV | -2.9 mV |
| x - pvdd/2 | -6.1 mV | -1.4 mV |
| sp - sn of sum_net A | | +0.20 mV |

With the corrected mean, out - mid agrees with x - pvdd/2 plus 5.8 times the summing-node difference, as the network's balance requires. The replica's part (-1.4 mV) comes from its on-resistance drop with two summing resistors on x, and OTA1's part is about 1.2 mV at the output.

## Fix

`measure.mean` interpolates both ends onto the edges of the window. The offset bench now averages over 10 carrier periods from 36 us, which gave -2.7 mV on the same run against -2.5 mV over 20 periods, and ends its transient at 50 us. Since the trials take two clock periods (`cal-two-period-trials.md`), the search ends 6.5 us earlier, and the window starts at 29 us and the transient ends at 42.5 us.
