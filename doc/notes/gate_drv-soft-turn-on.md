# gate_drv: slow turn-on, fast turn-off

The last stage of each gate chain now turns its bridge device on through a narrow device and off through a wide one. The bridge PMOS gate falls in about 3 ns through a 48 µm NMOS and rises in about 1 ns through the 600 µm PMOS, and the bridge NMOS gate rises in about 3 ns through a 40 µm PMOS and falls in about 1 ns through the 64 µm NMOS. Before, both edges took 0.7 to 1 ns.

- The turn-on edge sets how fast the bridge takes the coil current over from a body diode, so a slow turn-on softens the hard-switched edge of `out` and the output's edge rate near the earbud's radio.
- The turn-off edge stays fast, because it starts the dead time and holds the off gate against the kick from the drain.
- The PMOS chain lost two stages (gp2 and gp3): `gp1` now drives the last stage directly, at 24/60 µm. The gate chain thus has fewer switching nodes for ngspice to follow at each edge.

## Driver bench

`signoff sim signoff/dogla.toml driver --corner tt,ss_cold,ff_hot` on the working tree of 2fafbfc, schematic:

| figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| dead time, rising and falling | 5.59, 4.63 ns | 6.61, 5.30 ns | 4.73, 4.08 ns |
| delay to `out`, rising and falling | 8.25, 8.34 ns | 9.77, 9.88 ns | 7.28, 7.41 ns |
| PVDD current at 50 % less the load's carrier current | 61.7 µA | 51.8 µA | 73.1 µA |

The dead times stay inside the 3 to 8 ns of the budget and are now rows of their own (driver_dead_rise, driver_dead_fall), as is the PVDD path current (driver_ipvdd_path, the limit of power_ipvdd_zero). The delay grew by about 0.7 to 1.4 ns against the chain with four PMOS stages (7.57, 7.23 ns at tt).

A first cut with a 300 µm turn-off PMOS gave the same dead times within 0.4 ns but let `gp` rise 0.34 V above pvdd and left a gate gap of only 0.72 ns in the power run at ff_hot, so the turn-off PMOS went back to 600 µm.

## Power and decide benches

With this chain, seed 1 of both soak benches ends at every corner (`signoff sim signoff/dogla.toml power --corner tt,ss_cold,ff_hot` and the decide runs of the soak, working tree of 2fafbfc):

| power, seed 1 | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| gate gap | 3.99 ns | 1.13 ns | 1.15 ns |
| PVDD path current at zero input | 61.7 µA | 51.8 µA | 73.1 µA |
| time points a PWM period | 906 | 915 | 884 |
| `out` beyond pvdd and vss | 0.95, 0.96 V | 1.00, 1.00 V | 0.90, 0.90 V |

Other seeds still stop in some runs (`power-soak.md`). Those stops lie in the simulator (`sim-newton-divergence.md`).
