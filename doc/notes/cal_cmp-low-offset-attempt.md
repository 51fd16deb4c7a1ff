# Low-offset calibration comparator

The calibration comparator without gain ahead of its latch had too much offset over mismatch: every mismatch sample at tt got a ±2 mV decision wrong, against a budget of 1.2 mV on the 0.49 V threshold. The present cal_cmp has a two-stage preamplifier with output offset storage and 486 fF sampling capacitors (`cal_cmp-preamp-offset-storage.md`). It meets the offset and decision rows on the calcmp testbench and runs in the whole loop at tt, but the start-up search at ss_cold misses the time-constant rows with it.

## First attempt

We first drew a version with a two-stage PMOS preamplifier powered only while its clock was high, offset storage on coupling capacitors ahead of the StrongARM latch, and 600 fF sampling capacitors. On its own bench (calcmp) it made no wrong decision at any corner, and eight mismatch samples at tt gave an offset sigma of 0.27 mV with the worst at -0.46 mV.

In the whole loop that version stopped the transient with "timestep too small" at its first decision, 2.55 us into the loop bench at tt. Its output SR latch powered up resting at its metastable point, both sides at 0.585 V, and the preamplifier input was coupled 0.2 V below ground. Widening one pull-up to break the symmetry only moved the stop to 3.68 us. That version is not in git history.

## What changed since

- The comparator clock fires only in HOLD (NOR4 with short1, `sim-search-timestep.md`).
- The SR latch is cleared while the delayed clock is low, so it starts from q low (`cal_cmp-sampling-instant.md`).
- The preamplifier inputs rest on tp and stay above ground. The latch inputs still go a few hundred mV below vss on a strong decision.
- The preamplifier is biased all the time, and every storage node is reset while clk is low.

## Open

The whole loop at tt runs to its end with this comparator and meets main_tt, with the one skipped pulse that the earlier comparator also gave. With the output pad of `hbridge-out-pad-clamp.md` added, the clean-clone sign-off run of the loop at tt gave 0 skipped pulses. The start-up search at ss_cold does not. The tau row is missed at ss_cold nominal (-4.03 %), sample 7 still gives -4.87 %, and two samples stop on 'timestep too small' (`cal_cmp-preamp-offset-storage.md`). The tau_mc row therefore stays listed in signoff/pending.
