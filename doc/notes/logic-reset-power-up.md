# Search logic undefined until its first clock edge

In the cal bench at ss_cold (schematic, scratch copy of the generated deck), every output of the search logic sat low from power-up until the first rising clk edge at 1.5 µs, although rst_n is low from the start. With short1 and en low the comparator clock followed clk, and cal_cmp fired at 1.25 µs on an integrator that was not shorted, with vdd still ramping and its SR latch resting between the rails.

The flops have an asynchronous reset, but rst_n is low from time zero, so the simulation never sees a falling edge on it. The reset then only took effect through the synchroniser at the first clock edge.

The outputs of `rtl/cal_sar.sv` now take their reset levels combinationally while rst_n is low (short1, short23 and cal high, drive, en and done low, code 10000). In silicon this only repeats what the asynchronous reset does. In the co-simulation it makes the analog side defined from the first time point.
