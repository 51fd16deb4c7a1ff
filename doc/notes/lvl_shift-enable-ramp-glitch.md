# lvl_shift: enable glitch on a fast pvdd ramp without vdd

The first default circuit for the enable level shifter was a vdd-absent sense node (an hv NMOS with its gate on vdd, loaded by a long hv PMOS of under 1 uA) driving a pull-down on the latch. It held out low in a slow DC sense, but in the driver bench with vdd at 0 and pvdd ramped in 1 us the sense node lagged pvdd. The latch powered up undecided, en rose to about 0.7 V while pvdd was near 1.1 V, the gate driver read it as high and pulled the bridge PMOS gate low for a few tens of ns. The load current peaked at 1.6 mA.

We added a 74 fF MIM capacitor from pvdd to the sense node, several times its own load, so the node rides a fast ramp and the pull-down is on from the start. A slow ramp is still covered by the PMOS load. The worst load current with vdd absent is now 0.02 to 0.025 mA at tt, ss_cold and ff_hot, which is the charging current of the output node on the ramp.
