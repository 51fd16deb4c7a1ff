# cal_cmp: when the search reads the ramp

The calibration comparator is clocked only in the second half of the hold period of a trial (`Xclkgate`, a kit NOR4 of clk, drive, en and short1). It swaps its sampling capacitors at the falling clk edge in the middle of the hold, fires about 35 ns later, and the logic reads q at the next rising edge. The figures below come from the cal bench on the schematic (`signoff sim`, or scratch copies of its generated deck where stated).

## The decision rests on the swap instant

With the matching capacitors on both latch inputs, every input's value after the swap enters inp and inn alike, so

inp - inn = 2C/(4C + Cg) · [(ap - an) - (tp - tn)] at the instant the input resets open, about 1 ns before the swap.

What the integrator does afterwards only moves the common mode. The swap instant therefore sets the comparison, and it must come after OTA1 has caught up with the ramp.

We first moved the swap to the falling edge of drive (a NOR3 of drive, en and short1), so that the decision followed the ramp as closely as possible. OTA1 lags the ramp by about 35 ns, and when drive falls the differential output is still 14 mV (tt) to 19 mV (ss_cold) short of the value it holds 200 ns later. The search then read every ramp short. In the cal bench at tt it cleared bit 1 at 3 mV and bit 0 at 11.5 mV above the threshold, ended at code 12 instead of 13, and left τ1 at -4.8 % and the worst error at -10.4 %.

A delay inside cal_cmp that waits 300 ns after the start of the hold was tried next. Built as an RC of 100 kΩ and 4.7 pF straight on the clock input, it stopped the cal bench on "timestep too small" as its first inverter switched, at 20.05 µs at tt and 8.38 µs at ss_cold, and the 100 kΩ load pulled the gate output down to 1.14 V. A 690 kΩ firing delay stopped ss_cold at the same point of its own inverter (23.93 µs). The same τ from 100 kΩ and 3.5 pF ran through in one ss_cold scratch run. We did not find the mechanism and took no RC-timed delay longer than the original 50 ns.

The swap therefore stays at the middle of the hold, the first clock edge after OTA1 has settled. OTA1's offset then integrates over the 1.30 µs ramp and 0.68 µs of hold, which gives about 1.5 times the error per millivolt of a decision right after the ramp.

## Defined start of the output latch

The NAND SR latch behind the StrongARM had no reset, and the low-offset version that was not merged stalled the loop when it powered up at its metastable point (`cal_cmp-low-offset-attempt.md`). The hold_n gate now has a third input from the firing delay. While that delayed clock is low the latch is held at q low, at power-up, between trials and before each decision. The clear releases as the latch fires and returns 35 ns after the clock falls, after the logic has read q at the same edge.

## calcmp testbench

The bench clocks cal_cmp for half a period in three, as the gate does in the search. It reads q 300 ns after each rising edge and just before each falling edge, and a seventh decision has ap equal to an, as while integrator 1 is shorted, which must read low.

## Offset over mismatch

The first version had no gain ahead of its latch and missed the offset budget over mismatch (`cal_cmp-mismatch-offset.md`). It now has a two-stage preamplifier with offset storage (`cal_cmp-preamp-offset-storage.md`). Each of its storage nodes is reset while clk is low, so it also starts from a defined state at power-up. Its input and stage resets open on the first two inverters after clk, and the swap follows about 1 ns later.
