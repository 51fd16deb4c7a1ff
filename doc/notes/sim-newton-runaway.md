# Stops on 'timestep too small': Newton runaway in the PSP models

Every MOS of the design is the kit's PSP 103 model, compiled for ngspice through OSDI. We found that the stops of the search and of the running loop start with a Newton attempt whose iterates run to tens, hundreds or thousands of volts on a few nodes, while a latch or a chain of gates switches inside one time step. ngspice then cuts the step by eight and starts the next attempt from the last iterate of the failed one. The OSDI models take their terminal voltages from that iterate, so they start far from the accepted solution. In one case the PSP evaluation returned NaN and every later attempt stayed NaN. In the other, the attempts at steps down to 1.25e-19 s stayed within a few volts of the rails but never converged.

## How we looked

We ran scratch copies of the generated decks with a small preloaded library, kept outside the repository, that wraps the evaluation function of each OSDI model (psp103, psp103_nqs, r3_cmc and mosvar). For every time-point attempt it prints the largest terminal voltage at which any device was evaluated, with the device, and it reports every evaluation that raises a floating-point invalid operation. A second library traps the first invalid operation anywhere in ngspice and prints the code that raised it. Neither changes the solution. The cal deck stopped at the same time point and after the same 3287 time points with and without them, and the loop deck stopped at the time point of the clean-clone run.

We also read the kit's Verilog-A source of PSP 103 and the JUNCAP diode inside it. Neither uses `$limit`, so no junction or gate voltage is limited between Newton iterations, whereas ngspice's own models limit them and predict their first iterate of a step from the accepted history.

## What we saw

| deck | stop | what the attempts showed |
| --- | --- | --- |
| cal, ss_cold sample 3 | 16.5225 µs, 45 ns after a falling clk edge, where cal_cmp fires | The first attempt into the firing, a 3.3 ns step, took set_b to -165 V and out_a to -42 V. A shorter retry converged, and two steps were accepted. The next attempt, a 1.2 ns step, took set_a to -3756 V, nand_n2 to -1039 V and x1 of the StrongARM latch to 214 V, and in the same attempt the PSP evaluation of more than a hundred devices returned NaN. The solution was NaN from then on. |
| loop, ss_cold | 29.9644 µs, node out | cmp_ct decided with the bridge PMOS on. The attempt with a 2.2 ns step, in which the level shifter and the gate driver switched, took gp1 of the PMOS gate chain to -57 V and nstack1 of gate_drv to 35 V. The retry with 0.27 ns reached 100 V. In the ten smaller attempts, down to 1.25e-19 s, the largest terminal voltage fell from 4.1 V (out, 2.963 V at the last accepted point) to 3.0 V, and none converged. No invalid operation was raised. |

The same runaway, with iterates between 20 and 370 V, happened at almost every decision of the search in the loop deck (8.71, 12.62, 16.52, 17.17, 20.43, 24.33 and 24.95 µs) and once in the running loop (28.67 µs, 345 V in the gate driver), and each of those recovered. The nodes that run away are always the stages of a latch or a gate chain that flips within the step, and the stack nodes beside them (nand_n2 of the SR latch, nstack1 and nstack2 of gate_drv).

A stop is therefore the rare case in which the failed attempt leaves an iterate that the smaller steps cannot come back from. This explains why the earlier stops moved with every small change of the circuit, the clock phase or the pivot threshold (`sim-pivot-threshold.md`): each of them changes the step at which a latch event is first attempted.

## What moved the stops

Scratch copies of the same two decks, one setting changed:

| deck | setting | result | cost |
| --- | --- | --- | --- |
| loop, ss_cold to 32 µs | itl4 40 and 100 (default 10) | the same stop, with the same 17771 time points | same |
| cal, ss_cold sample 3 | maximum step 10 ns (100 ns in the bench) | ends, code 4, tau error -2.82 % | 8903 time points, 294 s |
| cal, ss_cold sample 3 | maximum step 3 ns | ends | 16526 time points, 435 s |
| cal, ss_cold sample 3 | maximum step 1 ns | ends | 39723 time points, 883 s |
| cal, ss_cold nominal | maximum step 10 ns | ends, code 4, tau error -4.050 % against -4.034 %, τ1 within 0.01 % | 8869 time points, 268 s against 205 s |

More Newton iterations do not help, because the attempts that fail start from the runaway iterate. A shorter maximum step limits how far the first attempt after a quiet stretch can reach into a latch event. In the search the steps are otherwise up to 100 ns long, and the decisions follow such stretches. In the running loop the steps before a cmp_ct decision are already 0.7 to 1.5 ns, and the attempt that ran away was 2.2 ns long, so a maximum step of 10 ns cannot reach that stop.

## What we changed

- The cal, offset, vddfirst, loop, ripple and stress decks cap the step at 10 ns in place of 100 ns. In the search this keeps the first attempt after a quiet stretch from reaching far into a decision.
- cal_cmp carries a cap_cmim on each node of its firing chain and SR latch: 20 fF on delay_n, delay_p and fire_b, 10 fF on fire_s, set_a, set_b, hold_p, hold_n and the three stack nodes of the latch. Each stage multiplies the error of its input iterate by roughly its gm·h/C. Capacitors several times the gate load of the next stage lower that factor for the nanosecond steps of the search and hold a node near its accepted value when the stage ahead of it runs away.

The runs below are `signoff sim` runs of the cal bench at ss_cold with the nominal devices and eight mismatch samples, and of the vdd-first bench at the three corners (schematic, extracted int1_core). The swap inverter is the one of `cal_cmp-preamp-offset-storage.md`.

| deck change | cal at ss_cold | vddfirst |
| --- | --- | --- |
| none (clean-clone run of e43a0f0, 100 ns step) | 8 of 9 end, sample 3 stops at 16.5225 µs | tt and ff_hot end, ss_cold stops at 24.9396 µs with the new swap inverter |
| 10 ns step, long-channel swap inverter | 9 of 9 end, tau error -4.88 to -1.49 % | not run |
| 10 ns step, new swap inverter | 8 of 9 end, sample 7 stops at 12.6167 µs | 3 of 3 end |
| 10 ns step, new swap inverter, node capacitors | 9 of 9 end, tau error -4.05 to -1.49 %, codes 4 and 5 | 3 of 3 end, worst lv 1.617 V at ff_hot |

The stop of sample 7 without the node capacitors followed the pattern above. The attempt at 12.61742 µs, a 0.68 ns step, took delay_n to -28 V, delay_p to -157 V and fire_b to 473 V, then both sides of the SR latch to thousands of volts and vdd to 188 V, and the solution was NaN from then on. With the capacitors, sample 7 ended at code 5 (-2.88 %) where the 10 ns run with the long-channel inverter had ended at code 4 (-4.88 %). We did not look into which of its decisions changed.

The nominal cal run at ss_cold gave the same code and tau error (-4.05 %) with and without the node capacitors. The 10 ns step costs 268 s against 205 s for that run on an idle machine.

The calcmp deck had no maximum step of its own, so ngspice took its 0.5 ns print step as one, and each of its eleven transients ran at that step. We capped it at 2 ns, which cuts a run from about 6 minutes to about 1.5. A 10 ns cap was tried first: it moved no trip point by more than 0.06 mV at tt, ss_cold and ff_hot and on two tt samples, but three of eight ss_cold samples stopped in a bisection run at 2.047 to 2.051 µs, at the first clock edge after a quiet stretch. With 2 ns the nominal run and samples 1 to 4 at ss_cold ended, with trip points within 0.1 mV of the 10 ns runs that ended.

## Open points

The running loop still stops. With the changes above (schematic, extracted int1_core; `signoff sim` runs unless a row names another):

| run | result |
| --- | --- |
| loop at ss_cold and ff_hot, before the search threshold of `search-threshold-centring.md` | neither stopped nor ended within the bench's 75-minute time-out; the clean-clone run of e43a0f0 had stopped at 29.96 and 81.5 µs |
| loop at ss_cold and ff_hot, with that threshold (the clean-clone run of this tree) | stop at 35.12 µs, node out, and at 44.09 µs, node xdut.gp |
| ripple at ff_hot, in the clean-clone run of this tree | stops at 73.95 µs, at the source node of the bridge NMOS, where the run of e43a0f0 had ended |
| stress at ff_hot | stops at 44.09 µs, node xdut.gp, in the running loop, the time point of the loop run at ff_hot |
| offset at ss_cold, samples 1 to 4 | end, +0.85, -4.90, -8.44 and -5.85 mV |
| offset at ss_cold, sample 7 | stops at 26.30 µs, node out, in the first periods of the running loop |
| stress at ff_hot, with 10 fF on the four NAND3 stack nodes and 20 fF on gpx and gny of gate_drv | stops at 77.60 µs, with the trouble at the ESD diode from out to pvdd |

The capacitors in gate_drv moved the stress stop but did not remove it, so we did not keep them. The gate chain that ran away in the loop stop of the table above has gp1 on about 70 fF of gate already, which a few tens of femtofarads cannot hold over a 2 ns step.

- A maximum step short enough to keep the first attempt into a cmp_ct decision under the time the gate chain takes to flip would be well under 1 ns and would make the loop about three times slower.
- A loop run at ss_cold or ff_hot that does not stop costs more than 70 CPU-minutes on a loaded machine, so it reaches the bench's 75-minute time-out before its end.
