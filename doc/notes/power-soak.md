# Soak benches of the power path

The running loop stops on "timestep too small" in the power path at a rate of about one stop in 30 to 100 µs of running at the extreme corners, and every change of circuit or settings moves the stops without removing them. A fix can only be judged by that rate, so two short seeded benches now drive the power path alone at the running benches' settings (gear, reltol 1e-4, KLU, 10 ns step cap) and count the stops.

- `power` drives `power_stage` (the output level shifter, gate_drv, hbridge, pad and ESD devices) into the coil and receiver from a seeded PWM pattern of 100 periods: 10 at zero input, 20 of the 10 kHz sine at modulation 0.8 with 1 ns edges, 20 at modulation 0.9 with edges drawn from 2 to 40 ns, and 25 each of random widths from 5 to 95 % with sharp and with slow edges. One period in ten of the random segments holds a pulse or a gap of 2 to 12 ns, below the dead time. `dogla/soak.py` draws the pattern.
- `decide` drives cmp_ct from two seeded differential ramps that cross zero at 0.91 to 1.18 mV/ns, the slope that the loop gives (pvdd over τ at the ends of the supply and trim ranges), about 125 crossings in 85 µs, and cmp_ct drives the same power stage. One interval in ten is 2 to 12 ns, and cmp_ct absorbs most of those pairs. `dogla/decide.py` draws the pattern.

Each bench prints `stops` (1 if the run ended before its stop time) and `reached_us`, the time points a PWM period or a decision, the peaks of `out` and of the bridge gates beyond each rail, the gate gap (`gate_drv-overlap.md`), and `power` the PVDD current at zero input less the load's carrier current through the high side. CI runs seed 1 at every corner; `make soak` runs seeds 1 to 5 of both, 650 µs of PWM and about 600 decisions a corner.

## Stops

The runs below were made with `make soak` on scratch copies of the working tree, four copies sharing the 8 cores, at nice 19 once a clean-clone CI started beside them. Runs that reached the 20-minute time-out there were run again with `signoff sim` once the machine was free, and a seed that is still missing from a cell was not run to its end. Each cell gives the number of runs that stopped out of the seeds that ran to a result, and for each stop the seed, the time and the node or device.

| power, stops of the seeds run | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| landed gate_drv | 4 of 5: 1 (128.65 µs, gp), 2 (54.94 µs, gate of XMG4N), 3 (60.25 µs, ESD diode to vss), 5 (59.37 µs, substrate diode of the ESD device to pvdd) | 2 of 5: 1 (64.88 µs, gp), 4 (53.55 µs, gate of XMG4N) | 0 of 5 |
| sense cleared when the other gate rises | 1 of 4: 4 (122.66 µs, ESD diode to pvdd) | 2 of 4: 1 (64.88 µs, gp), 4 (48.88 µs, ESD diode to pvdd) | 1 of 3: 3 (105.21 µs, substrate diode of the ESD device to pvdd) |
| the same, gate chains a quarter as wide, 18.6 kohm sense | 2 of 4: 1 (125.85 µs, ESD diode to pvdd), 4 (129.38 µs, ESD diode to pvdd) | 0 of 5 | 0 of 5 |
| requests cross-coupled, sense cleared from the request | 4 of 5: 1 (113.98 µs, ESD diode to pvdd), 3 (57.72 µs, substrate diode of the ESD device to pvdd), 4 (64.27 µs, ESD diode to pvdd), 5 (109.46 µs, gp) | 2 of 5: 1 (59.70 µs, substrate diode of the ESD device to pvdd), 5 (59.37 µs, ESD diode to pvdd) | 1 of 5: 2 (129.94 µs, ESD diode to pvdd) |
| the same, Schottky clamps of 10 by 10 at `out` (`power-clamps.md`) | 5 of 5: 1 (105.61 µs, gp), 2 (54.94 µs, source of the bridge NMOS), 3 (43.19 µs, gate of XMG4N), 4 (58.84 µs, gate of XMG4N), 5 (52.97 µs, substrate diode of the ESD device to pvdd) | 2 of 5: 3 (60.32 µs, ESD diode to pvdd), 5 (63.89 µs, ESD diode to pvdd) | 0 of 5 |
| slow turn-on, PMOS chain of two stages, 300 µm turn-off PMOS (first cut of `gate_drv-soft-turn-on.md`) | 4 of 5: 1 (58.27 µs, ESD diode to pvdd), 3 (52.42 µs, ESD diode to pvdd), 4 (117.64 µs, ESD diode to pvdd), 5 (65.22 µs, pvdd) | 2 of 5: 3 (53.83 µs, ESD diode to pvdd), 4 (124.66 µs, ESD diode to pvdd) | 0 of 5 |
| slow turn-on, 600 µm turn-off PMOS (adopted) | 1 of 5: 3 (100.73 µs, ESD diode to pvdd) | 1 of 5: 3 (121.71 µs, pvdd) | 0 of 5 |
| the adopted driver at chgtol 1e-13 (not kept) | 3 of 4: 2 (65.82 µs), 3 (42.25 µs), 4 (130.54 µs, substrate diode of the ESD device to pvdd) | 2 of 4: 1 (103.98 µs), 2 (129.36 µs) | 1 of 3: 1 (48.12 µs) |

| decide, stops of the seeds run | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| landed gate_drv | 1 of 5: 5 (79.30 µs, gp) | 0 of 5 | 2 of 5: 2 (12.86 µs, gp), 4 (16.43 µs, source of the bridge NMOS) |
| sense cleared when the other gate rises | 0 of 3 | 0 of 4 | 1 of 4: 3 (65.69 µs, gp) |
| the same, gate chains a quarter as wide, 18.6 kohm sense | 0 of 4 | 0 of 4 | 1 of 4: 1 (33.08 µs, ESD diode to pvdd) |
| requests cross-coupled, sense cleared from the request | 0 of 5 | 0 of 5 | 3 of 5: 1 (56.76 µs, gp), 3 (4.35 µs, source of the bridge NMOS), 4 (27.68 µs, gp) |
| the same, Schottky clamps of 10 by 10 at `out` | 0 of 5 | 0 of 5 | 3 of 5: 1 (20.25 µs, gp), 3 (4.35 µs, source of the bridge NMOS), 4 (27.68 µs, gp) |
| slow turn-on, PMOS chain of two stages, 300 µm turn-off PMOS | 0 of 5 | 0 of 5 | 0 of 5 |
| slow turn-on, 600 µm turn-off PMOS (adopted) | 0 of 5 | 0 of 5 | 0 of 5 |
| the adopted driver at chgtol 1e-13 (not kept) | 4 of 4: 1 (33.88 µs), 2 (12.86 µs), 3 (13.48 µs), 4 (5.95 µs) | 3 of 4: 2 (4.66 µs), 3 (29.34 µs, pvdd), 4 (7.01 µs) | 3 of 3: 1 (7.03 µs, gate of XMG2N), 2 (3.48 µs), 3 (73.44 µs, substrate diode of the ESD device to pvdd) |

The stop of seed 1 at ss_cold falls at the same instant, 64.8821 µs, with and without the first version of the overlap fix. It lies 2 ns into a falling input edge of 5.5 ns, while the output level shifter flips and the gate chain of the bridge PMOS is about to answer, as in the two-minute reproducer that showed the stops to need a latch flipping inside a long time step.

Time points came to 930 to 1,020 a PWM period in `power` and about 450 a decision in `decide` at every corner with the landed driver, and to 865 to 915 and 375 to 430 with the slow turn-on, against the 700 a period that the running loop may take.

The rows of the slow turn-on were run with `signoff sim soak/dogla.toml` on the working tree of 2fafbfc beside two clean-clone CI runs, so many runs reached the bench's time-out. Those were run again with ngspice alone on their run folders at nice 19. The seeds still missing from that record (power seeds 4 and 5 at every corner, power seed 3 and decide seed 2 at ss_cold) were run later with `signoff sim soak/dogla.toml` on a clean clone of 7b68518, whose circuits and benches are those of 2fafbfc, four runs at a time beside two loop runs. All of them ended except power seed 3 at ss_cold. The shortest gate gap over the runs that ended is 0.28 ns (power seed 2 at ss_cold), with no overlap.

The rows at chgtol 1e-13 were run with `signoff sim soak/dogla.toml` on a scratch copy of 7b68518 with the power deck and its post of 8e2a92b, whose `[spice] options` held `chgtol=1e-13`, three runs at a time, and they are described below. Stops without a named place lie in the ESD diode from `out` to pvdd. Seeds 5 of both benches and seed 4 at ff_hot were not run, because the record had already settled the question.

## What the record shows

None of the five changes brings the stop rate to zero. The overlap fix is kept for its own sake (`gate_drv-overlap.md`), and the gate chains a quarter as wide are not, because their runt overlaps grow to -1.7 to -2.0 ns. Clamps at `out` take part of the dead-time current from the body diodes and change no stop (`power-clamps.md`), so they were not kept. The slow turn-on of the last driver stages (`gate_drv-soft-turn-on.md`) is kept for the output's edge rate and its shorter PMOS chain: with it seed 1 of both benches ends at every corner, and so does every run of the clean-clone CI of 2fafbfc, the whole-loop runs included, but other seeds still stop.

The place that ngspice names changes with every change, because it is only the first device whose convergence test fails. A probe of the Newton iterates at two stops (`sim-newton-divergence.md`) shows the cause: a step of several nanoseconds across a flip of the output level shifter, in which the iterates leave the rails by up to megavolts on PSP nodes and turn to NaN, and ngspice restarts every shorter step from the NaN. The waveform up to the stop stays within the rails. The stop rate is therefore a property of the simulator on this circuit, and `soak_rate` in `signoff/pending` starts with "tool:". CI keeps seed 1 of both benches as the own check that stands in.

The running loop takes 1,245, 1,259 and 1,226 time points a PWM period at tt, ss_cold and ff_hot in the clean-clone run of 721f10f, and the power bench 884 to 915. reltol and the step control were not loosened again, because the soak rate is not zero at the landed settings, and chgtol 1e-13 raised it (below). `loop_points` in `signoff/pending` stays open.

## Where the time points go

In a `signoff sim` run of the power bench, seed 1 at tt (schematic, with the time-point budget), 68,000 of the 91,700 time points fall into the 10 ns after an input edge. A scratch rerun of that run's deck to 25 µs, with the inner nodes of the driver saved, put 440 points into the 15 ns after each input edge. After a rising input, the level shifter flips at 0.6 ns, gn falls at 1.8 ns, `out` is carried up by the coil current at 2.5 ns, and gp falls at 8.5 ns once the sense delay has passed; the points cluster around each of these, at steps of 15 to 30 ps. The same 25 µs deck, changed one thing at a time, took these time points:

| change | time points | against the deck as built |
| --- | --- | --- |
| none | 15,882 | |
| ESD devices at `out` removed | 15,787 | -0.6 % |
| bridge a quarter as wide | 15,264 | -4 % |
| coil replaced by a short | 15,445 | -3 % |
| chgtol 1e-13 in place of 1e-14 | 10,486 | -34 % |
| chgtol 1e-12 | stops at 5.28 µs on `out` | |

The step is thus held by the charge tolerance of the small devices of the level shifter, the gate-drive requests and the sense chains, and not by the bridge, its pad or the coil. chgtol 1e-13 took the power bench to 572 to 585 points a period in the runs that ended, but 16 of the 22 soak runs that ran to a result stopped, against 2 of 30 at chgtol 1e-14 (the rows above), so it was not kept. A driver with fewer small switching stages in series between the level shifter and the bridge gates is the circuit change that this points to.

## Time-point budget

The power and decide decks stop a run by its count of time points, and the stop counts in `stops` like any other. The power deck requires the first 20,000 points to reach 10 µs (seed 1 at tt needs about 5,700) and stops at 120,000 (91,700 at tt); the decide deck stops at 90,000 (58,500 for seed 2 at ss_cold). With the two sense taps of gate_drv swapped (`tests/faults/gate_drv_sense_swap.patch`), the NMOS request rings from the supply ramp on, and each power run stopped at 20,000 points, at 1.15, 1.31 and 1.04 µs at tt, ss_cold and ff_hot, after about 47 s of simulation each (scratch runs on the fault's run folders). Before the budget those runs reached the bench's 8-minute time-out, which gave no figure. The fault is now entered against power_stops. A run that stops before the pattern gives only `stops` and `reached_us`, and the power post prints the figures whose window the run covers.

