# cap_trim: bank switch too slow at ss_cold

The first bank switches (4u and 8u for bit 4) gave R_on*C of 20 ns at ss_cold when the bottom plate sits at vcm (0.59 V, the summing node of integ2), twice the 10 ns limit. Both halves of the transmission gate have under 0.5 V of gate drive there.

Widening the switches fourfold then made bit 4 worse. A single 32 um finger at L 0.13 um carried about a hundredth of the current of the same width split into eight fingers, which we take to be a model limit of very wide short fingers. We split every switch wider than 4 um into fingers of 4 um at most. R_on*C is now at most 5.3 ns (ss_cold, node at 0.59 V).

The R_on*C figures come from ngspice runs of the cell on copies of the generated decks while it was drawn (schematic), not from a sign-off bench.
