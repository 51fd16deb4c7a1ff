# cal_cmp: latch kickback turned into offset by unequal source impedances

With the switches fixed, cal_cmp still decided low at +2 mV above the threshold, and a sweep of the input (at the configured reltol of 1e-3) put its trip point 2 to 4 mV above the threshold. The sampled difference on the latch inputs was correct just before the latch fired (0.55 times the input difference, with no offset), so the error came from the latch itself.

Two effects added up. When the latch tail turned on, the channel charge of the large pmos input pair was drawn from inp and inn within a fraction of a nanosecond. Each latch input reached that charge through its own set of sources: inp through the gate on ap (near 0.9 V) and the one on tn, with the divider making tn far higher in impedance than tp, and inn through an and tp. The kick of about 0.2 V therefore split unequally and left several mV of differential error, far more than the 1 mV of signal.

We made the two sides see the same sources. Each latch input now also carries a capacitor on each of the two inputs that its switched pair leaves free, through an always-on gate of the same size, so during a decision both inp and inn see ap, an, tp and tn through matching switches. We also turned the latch tail on at the rising edge, while the resets still hold the latch nodes, so the channel charge lands during the settling time rather than at the decision. In the same sweep each change alone still left 2 to 4 mV of offset. Together they put the trip point between -1 mV and 0 at tt, at reltol 1e-4. The extra capacitors halve the signal on the latch inputs to about 0.43 times the input difference.

A decision at 2 mV leaves under 1 mV on the latch inputs. With reltol at 1e-3 the same circuit decided wrongly at one edge, and with 1e-4 (or a 20 ps step limit) it decided correctly, so the calcmp testbench sets reltol to 1e-4.
