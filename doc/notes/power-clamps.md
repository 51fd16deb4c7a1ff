# Clamps at out for the coil current

We tried clamps at `out` beside the ESD diodes of the pad: two kit Schottky diodes `schottky_nbl1`, one from vss to `out` and one from `out` to pvdd. In each dead time of gate_drv the coil current, about ±45 mA at zero input, leaves the bridge channel and flows through a diode. Without clamps it flows mostly through the body diode of a bridge device, a PSP junction. The Schottky diode has an ngspice junction model and a lower forward voltage, so it takes part of that current.

At the size that the PVDD leakage budget allows, the clamps take a quarter to a half of that current, and the soak benches stop as often as without them. Clamps ten times larger take nearly all of it and still stop. The stops lie at the input edges, before any diode conducts (`sim-newton-divergence.md`), so the clamps were not kept.

The clamp candidates were measured with a DC bench in a scratch copy of the working tree (commit 32117fc of a side branch, not merged), which held `out` at vss and at pvdd for the leakage and then pulled `out` beyond each rail with 50 and 90 mA with both bridge gates off. Since no clamp was kept, that bench and its rows are not part of the project.

## Leakage budget

The reverse-biased clamp of each pair sees the whole rail, the clamp to pvdd while `out` is low and the clamp to vss while `out` is high. In the second state the bridge PMOS supplies the leakage, so it is drawn from PVDD in both. The row power_ipvdd_zero allows 150 µA of PVDD current at zero input, less the load's carrier current. Gate charge takes 78 µA of it at ff_hot in the clean-clone run of d699937, which leaves 72 µA. A clamp therefore had to keep the larger of the two states below 70 µA at every corner. At zero input each state holds half the period, so the mean that power_ipvdd_zero sees cannot exceed the worse state.

The leakage grows steeply with voltage and temperature, because the reverse diode `drev` of the kit model has an emission coefficient of 16.9. The ff_hot corner (3.6 V, 85 °C) sets the size, and there the leakage is 41 times that at ss_cold.

## The kit device

In the `schottky_nbl1` model the junction, the reverse diode and the parasitic PNP scale with the contact area Nx·Ny·l·w, and the series resistance `rsmain` is 1360 Ω/(Nx·Ny). A smaller l·w would cut the leakage and leave the resistance as it is, but the kit's DRC rules Sdiod.d and Sdiod.e fix the contact bar at exactly 0.30 by 1.00 µm, so l and w must stay at their defaults. The leakage and the current at a given forward voltage therefore both scale with the unit count, and the count is the only free choice. The PCell draws Nx and Ny from 1 to 10, so a clamp of more than 100 units is several arrays in parallel.

The kit's pn diodes (`dantenna`, `dpantenna` in diodes.lib) and more units of the ESD diodes also have ngspice junction models, and they leak less than 0.01 µA. Their series resistance falls only in proportion to their area, however, and they conduct no earlier than the bridge junctions, so they take a small share until their area approaches a square millimetre.

## Candidates

All figures come from that DC bench on the schematic, run as `signoff sim` in the scratch copy (commit 1c2b16c of the side branch), with the clamp body swapped for each candidate. The share is the clamp's part of the current that reaches the pad's devices, measured by meters in the clamp and bridge branches. The ESD diodes carry the rest.

| clamp at out | leakage, µA, tt / ss_cold / ff_hot | share of 90 mA below vss, % | share of 90 mA above pvdd, % | out at 90 mA, V beyond vss and pvdd, ff_hot |
| --- | --- | --- | --- | --- |
| none (ESD diodes only) | < 0.01 | 0 / 0 / 0 | 0 / 0 / 0 | -0.88, +0.71 |
| Schottky 6 by 6 | 4.7 / 0.57 / 23.7 | 20 / 22 / 19 | 10 / 12 / 9 | -0.85, +0.69 |
| Schottky 8 by 8 | 8.4 / 1.0 / 42.1 | 33 / 35 / 31 | 17 / 20 / 15 | -0.82, +0.67 |
| Schottky 10 by 10 | 13.1 / 1.6 / 65.8 | 45 / 47 / 44 | 25 / 30 / 22 | -0.79, +0.65 |
| Schottky 12 by 12 | 18.9 / 2.3 / 94.7 | 56 / 59 / 55 | 35 / 40 / 30 | -0.75, +0.63 |
| Schottky 16 by 16 | 33.6 / 4.1 / 168 | 73 / 78 / 72 | 53 / 61 / 47 | -0.68, +0.59 |
| Schottky 20 by 20 | 52.5 / 6.4 / 263 | 86 / 91 / 83 | 70 / 78 / 62 | -0.60, +0.55 |
| Schottky 24 by 24 | 75.6 / 9.2 / 379 | 94 / 97 / 91 | 82 / 88 / 75 | -0.54, +0.50 |
| Schottky 32 by 32 | 134 / 16.3 / 674 | 99 / 100 / 98 | 94 / 97 / 89 | -0.44, +0.43 |
| 8 more diodevss_4kv and diodevdd_4kv | < 0.01 | 30 / 23 / 40 | 0 / 0 / 2 | -0.80, +0.70 |
| dantenna and dpantenna, 300 by 300 µm | < 0.01 | 36 / 30 / 45 | 7 / 4 / 14 | -0.79, +0.67 |
| dantenna and dpantenna, 1000 by 1000 µm | < 0.01 | 71 / 63 / 80 | 28 / 18 / 41 | -0.62, +0.61 |

Without clamps the ESD diodes take 23, 16 and 32 % of 90 mA below vss at tt, ss_cold and ff_hot, and almost nothing above pvdd, where the PMOS body diode conducts at a lower voltage than the diode to pvdd. The clamp to pvdd has the weaker share at every size for the same reason. Only 10 by 10 and smaller stay below 70 µA, and 10 by 10 takes a quarter to a half of the current.

## Soak

We ran the soak for the clamp that meets the budget (10 by 10), for the size that ended every corner of seed 1 in earlier scratch runs (32 by 32), and without clamps. Each was run as `signoff sim soak/dogla.toml power decide power_s2 ... decide_s5 --corner tt,ss_cold,ff_hot --out build/soak/runs -j 3` in a scratch copy of the working tree, three runs at a time at nice 10 beside other jobs, with the seed decks written by the sed lines of `make soak`. The copies were commit 32117fc, the same with Nx and Ny changed to 32, and e34cd46 without clamps, all with the gate_drv of e34cd46, before its slow turn-on. The runs without clamps repeat the record of the same gate_drv in `power-soak.md` to the stop instant. All figures are from the schematic.

| power, stops of 5 seeds | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| no clamps | 4: 1 (113.98 µs, ESD diode to pvdd), 3 (57.72 µs, substrate diode of the ESD device to pvdd), 4 (64.27 µs, ESD diode to pvdd), 5 (109.46 µs, gp) | 2: 1 (59.70 µs, substrate diode of the ESD device to pvdd), 5 (59.37 µs, ESD diode to pvdd) | 1: 2 (129.94 µs, ESD diode to pvdd) |
| Schottky 10 by 10 | 5: 1 (105.61 µs, gp), 2 (54.94 µs, source of the bridge NMOS), 3 (43.19 µs, gate of XMG4N), 4 (58.84 µs, gate of XMG4N), 5 (52.97 µs, substrate diode of the ESD device to pvdd) | 2: 3 (60.32 µs, ESD diode to pvdd), 5 (63.89 µs, ESD diode to pvdd) | 0 |
| Schottky 32 by 32 | 2: 2 (54.94 µs, gate of XMG4N), 3 (127.33 µs, gp) | 2: 1 (62.20 µs, substrate diode of the ESD device to pvdd), 2 (122.99 µs, pvdd) | 0 |

| decide, stops of 5 seeds | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| no clamps | 0 | 0 | 3: 1 (56.76 µs, gp), 3 (4.35 µs, source of the bridge NMOS), 4 (27.68 µs, gp) |
| Schottky 10 by 10 | 0 | 0 | 3: 1 (20.25 µs, gp), 3 (4.35 µs, source of the bridge NMOS), 4 (27.68 µs, gp) |
| Schottky 32 by 32 | 0 | 0 | 3: 1 (20.25 µs, gp), 3 (4.35 µs, gate of XMG4N), 4 (46.19 µs, substrate diode of the ESD device to pvdd) |

| figure, seeds that ended | clamp | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| time points a PWM period, power | 10 by 10 | - | 969 to 988 | 921 to 956 |
| | 32 by 32 | 976 to 998 | 990 to 1,028 | 941 to 977 |
| | none | 955 | 967 to 1,002 | 923 to 958 |
| time points a decision, decide | 10 by 10 | 409 to 452 | 413 to 460 | 399 to 420 |
| | 32 by 32 | 420 to 465 | 423 to 473 | 407 to 428 |
| | none | 408 to 451 | 412 to 460 | 400 to 420 |
| shortest gate gap, power | 10 by 10 | - | -0.49 ns (seed 4) | 0.15 ns (seed 3) |
| | 32 by 32 | -0.40 ns (seed 5) | -0.48 ns (seed 4) | 0.17 ns (seed 3) |
| | none | 0.05 ns (seed 2) | -0.49 ns (seed 4) | 0.13 ns (seed 3) |
| PVDD path current at zero input (power_ipvdd_zero) | 10 by 10 | - | 58.7 µA | 144.0 µA |
| | 32 by 32 | 205.8 µA | 78.4 µA | 748.8 µA |
| | none | 66.2 µA | 55.6 µA | 78.2 µA |

## Where the stops lie

Every stop, with and without clamps, falls at the start of an input edge or a decision, before the dead time. In `power` the input `q` stood part way up or down its ramp (0.31 to 0.98 V) at the last time point, and in `decide` the summed input had just crossed zero while the output of cmp_ct was still high. In each case `out` sat at a rail with one bridge device fully on, so the coil current flowed in the channel and no body diode, ESD diode or clamp conducted. The node or device that ngspice names is only where Newton failed. The clamps move some stops and leave others where they were. Seed 3 of `decide` at ff_hot stops at 4.35 µs in all three cases, and seed 4 at 27.68 µs with 10 by 10 and without clamps, while seed 2 of `power` at tt ends without clamps and stops at 54.94 µs with both sizes. This agrees with the short reproducer of `power-soak.md`, in which a stop needed a latch to flip inside a long time step. The output level shifter and gate_drv react to the input edge there, and that is where the next look belongs.

The time points did not fall either. Both clamp sizes give 920 to 1,030 points a PWM period in `power`, as without clamps, and not the 460 of the earlier scratch runs. Those runs had also ended every corner of seed 1 with 32 by 32, where here seed 1 of `power` stops at ss_cold (62.20 µs) and seed 1 of `decide` at ff_hot (20.25 µs).

## Choice

No clamp meets both the leakage budget and a zero stop rate. The best figures are:

- Schottky 10 by 10: 65.8 µA of leakage at ff_hot, inside the budget, and power_ipvdd_zero at 144.0 µA of 150. 10 of 30 soak runs stop, as many as without clamps (power 5, 2 and 0 at tt, ss_cold and ff_hot, decide 0, 0 and 3).
- Schottky 32 by 32: 674 µA of leakage at ff_hot and 748.8 µA in power_ipvdd_zero, about ten times the budget. 7 of 30 soak runs stop (power 2, 2 and 0, decide 0, 0 and 3).

`power_stage` keeps the ESD diodes of the pad alone. A 10 by 10 pair would keep part of the dead-time current out of the bridge body diodes, and so some minority carriers out of the substrate near the loop filter, but it costs almost all of the margin of power_ipvdd_zero and changes no stop.
