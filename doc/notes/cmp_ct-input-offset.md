# cmp_ct: offset over mismatch

We estimate the offset of cmp_ct from the cmp testbench under mismatch, as half the difference between the rising and falling delays times the 0.7 mV/ns ramp. The first version (24 um² input devices, cross-coupled loads at half the diode width, 1 um² nmos mirrors in the gain stage) gave delay spreads of 6.5 ns over 8 samples at tt, about 4.6 mV of offset sigma against a target of 1 to 2 mV.

The input pairs were not the main term. The nmos mirrors of the second stage (2 µm by 0.5 µm) have about 5.5 mV of threshold mismatch per pair, and with a preamp gain near 3 that reached the input as about 2 mV.

We raised the preamp gain to about 6 with cross-coupled loads at three quarters of the diode width, lengthened the mirrors to 2 µm so their gm and mismatch both drop, and widened the input devices to 40 µm by 1 µm. With the tails at 30 uA, 8 samples at tt gave an offset sigma of 1.5 mV (largest sample 3.3 mV) and a mean of 0.2 mV.
