# cmp_ct: systematic offset from the output trip point

The first cut of cmp_ct had the preamp, one mirror stage into a high-impedance node (op, on) and the inverters. At ff_hot the delays came out as 11.9 ns rising and -3.3 ns falling on the 0.7 mV/ns ramp, and a 0.07 mV/ns ramp gave the same shift, so we were looking at about 5 mV of static offset rather than lag or hysteresis.

The cause was the resting level of op. With both inputs equal, op sits where its nmos mirror matches the diode, near Vgs of that diode (about 0.3 V at ff_hot), while the first inverter trips near vdd/2. The gain from the summed input to op was only about 70 there, so op needed 5 mV of input to reach the trip point.

We added a third stage. An nmos of the same size as the mirror is driven by op and works against a pmos copy of the opposite preamp load, so its node balances at exactly the resting level of op and multiplies the gain by another gm·ro before the inverters. With the final sizes a 0.035 mV/ns ramp shows about 0.1 mV of offset at ff_hot and under 0.05 mV at tt, with both delays positive, so there is no sign of hysteresis.

The delays and offsets in this note come from the cmp bench through signoff sim and from slower-ramp copies of its deck (schematic).
