# cal_cmp: offset over mismatch is several mV

With nominal devices cal_cmp decides every step of ±2 mV around the threshold correctly at tt, ss_cold and ff_hot. Under mismatch it does not. In a 4-sample run of the calcmp testbench at tt, every sample got at least one of the four close decisions wrong, so each had more than 2 mV of offset. Threshold sweeps at three seeds put the trip point at the latch inputs between 0 and +4.6 mV, and beyond -8 mV for one seed, which is 0 to about 20 mV at the input because the sampling network passes only 0.43 of the input difference.

The pmos input pair alone (16 µm by 1 µm) should give about 0.8 mV at the latch. The rest comes from the latch devices and the switches, which all take part in the decision because there is no gain ahead of the latch. Lengthening the cross-coupled devices to 0.5 µm and adding equalizers across x1, x2 and across the outputs fixed one seed, but not the others.

The fix is a two-stage preamplifier between the sampling network and the latch, biased all the time and storing its own output offset while clk is low (`cal_cmp-preamp-offset-storage.md`).
