# Output offset near -10 mV at ss_cold (open)

The offset bench of the sign-off run (schematic) at ss_cold gave, in the six of its eight mismatch samples that finished, -10.1, -9.7, -16.8, -10.6, -18.6 and -5.8 mV at the load. Two samples are outside the 15 mV limit, and the spread sits around a common part of about -10 mV rather than around zero. The budget in the plan allows a systematic part plus three sigma of 15 mV, with sigma about 4.2 mV, so the common part alone uses most of it.

Only the first integrator's input offset and the mismatch of the summing networks reach the load at DC, because the second integrator and the comparator sit behind an integrator in the loop. The common part therefore points at a systematic input offset of OTA1 of about 1.7 mV (noise gain 6), or at an imbalance between the sp and sn paths of sum_net A. Neither has been simulated on its own yet, and the offset bench has not been run at tt. The row stays in signoff/pending.
