# cmp_ct: output latch dithering through the search

The offset bench at ss_cold stopped on "timestep too small" at 6.94 us, 226 ns into the first calibration ramp, and the vdd-first bench stopped the same way at ff_hot at 12.60 us. A dump of every node of a scratch copy of the offset deck showed the third stage of cmp_ct (sp, sn) and its output latch (xp, xn) moving by tens of millivolts per step in the last points before the stop, while nothing else in the circuit moved fast.

Both integrators in front of cmp_ct are shorted in reset and calibration, so its two pairs see no input for the whole search. The third stage then rests near the trip points of the inverters, and the weak keeper latch sits at its balance point and flips on whatever small drift reaches it. Apart from the stops, such an undefined output toggles the level shifter and the vdd line during the trials that set the trim code.

cmp_ct has a new input `rst`, driven by short23, which is high from reset until the search hands over to the loop. An NMOS pulls sp to vss and a PMOS pulls sn to vdd while it is high, so q is held low and the latch starts from a known state when the loop begins. Each of the two nodes carries an always-off copy of the other node's device, so both see the same drain load.

With the change the offset deck ran past 6.94 us, and the vdd-first bench ran to its end at ff_hot (`signoff sim`, schematic). The cmp bench at ss_cold, with rst tied low, gave 11.47 ns and 10.31 ns for the rising and falling delays against 11.42 ns and 10.17 ns before.
