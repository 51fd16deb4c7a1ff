# cal_cmp: transmission gates netlisted in the wrong pin order

The first cal_cmp run decided the same way at every edge and drew about 60 uA from vdd on average, where a clocked comparator should draw almost nothing. An operating point with the clock low showed the capacitor top plates at 0.16 V and 1.1 V instead of on their inputs.

The sixteen sampling switches had been written with the input node in the gate position (drain, source, gate, bulk) instead of the kit order drain, gate, source, bulk. Each input then drove a gate, and the clock lines drove the channels, so the tops floated and the clock buffers fed current into the inputs.

We swapped the two fields on every switch line. The mean vdd current dropped to about 1 uA and the tops followed their inputs.
