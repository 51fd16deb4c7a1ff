# Loop runs at ff_hot and at looser tolerances

## ff_hot

The landed design stopped at ff_hot at 63.4 us in the loop bench and 64.9 us in the ripple bench, with the truncation error at the bridge PMOS gate. With the calibration comparator gated by short1 (`sim-search-timestep.md`), the loop bench at ff_hot ran to its end at reltol 1e-4 (`signoff sim`, schematic): 0 skipped pulses in 99 periods, gain error -0.006 dB, summing-node level 0.884 to 0.974 V, about 31 CPU-minutes.

## Looser tolerances

A loop run at 1e-4 costs 10.5 CPU-minutes for the first 60 us at tt (41,589 time points), and 57 % of the time points of the running loop lie within 5 ns of an edge of `out`, where the gate drivers, the bridge and the body diodes switch. We tried to buy time back with scratch copies of the tt loop deck, each run to 60 us:

| setting | result |
| --- | --- |
| reltol 1e-3 | stop at 27.46 us, node vdd, 1.2 s after the loop starts |
| reltol 1e-3, itl4 50, rshunt 1e12 | stop at 31.39 us, cause unrecorded |
| reltol 3e-4 | stop at 38.96 us, node gp (bridge PMOS gate) |
| reltol 3e-4, vntol 1e-5 | stop at 27.39 us, internal gate node of the last gp driver NMOS |
| reltol 1e-4, xtrtol 20 | stop at 31.24 us, node gp |
| reltol 1e-4, xtrtol 20, vntol 1e-5 | stop at 38.96 us, internal gate node of the last gp driver NMOS |
| reltol 1e-4, xtrtol 50 | stop at 27.39 us, cause unrecorded |
| reltol 1e-4, xtrtol 7 (sign-off setting) | runs through, 627 CPU-seconds |

Every loosened run stopped once the loop was running, at the final stage of the PMOS gate driver or on the supply, while the comparator switched. In the dumps of the last points before two of the stops, gp and the driver were static and only cmp_ct's gain stages moved. The cause is not found. The cal deck at reltol 1e-3 ran through but its search ended at code 24 instead of 12, because the first calibration comparator decides on under 1 mV at its latch. The runs keep reltol 1e-4, and the CPU budget stays listed in signoff/pending.
