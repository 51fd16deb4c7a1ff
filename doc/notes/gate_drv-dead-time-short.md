# gate_drv: dead time too short with plain gate sensing

The first gate driver let each NAND request wait only for the other power gate, sensed through a skewed inverter (trip point near 0.9 V for the NMOS gate, near pvdd - 1 V for the PMOS gate). At tt the dead time came to 2.2 ns on the rising edge and 1.2 ns on the falling edge, below the 3 ns minimum. The skew buys little, because the sense inverter, the NAND and the tapered chain together take only about 2 ns and the gates move fast.

We sense both gates with ordinary inverters and delay the sensed level through 15 kohm of rppd and 294 fF of MIM capacitance before it enters the NAND. An RC delay spreads less over the corners than a chain of gates. The dead time is now 3.9 to 5.9 ns over tt, ss_cold and ff_hot, and varies by under 0.02 ns between edges at 10, 50 and 90 % duty.

The dead times come from the driver bench through signoff sim at tt, ss_cold and ff_hot (schematic).
