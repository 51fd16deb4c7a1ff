# Stops that leave NaN in the solution, and the pivot threshold

The cal, offset and vddfirst decks now run ngspice with a relative pivot threshold of 0.1 (`.options pivrel=0.1`, default 1e-3). In scratch reruns of the decks of the clean-clone run of ff68ef8 it removed five of the eight stops, all of them in the search, and it left every figure of the cal bench unchanged to five or six digits. In the running loop it only moved the stops, so the loop, ripple and stress decks keep the default. Three kinds of stop remain.

## What a stop leaves behind

We reran the cal deck of ss_cold sample 5 (stop at 9.31458 µs) with every node saved from 9.25 µs and `show all` after the stop. The last accepted point is the corner of the clk source at 9.3145810 µs, reached after a normal 14.4 ns step. Nothing in the circuit moves there: cal_cmp has decided (out_a high, lat_p at -0.27 V) and the search logic has no event after 8.665 µs. After the stop, 4176 of the 4186 device currents that `show` prints are NaN, so the node vector itself is NaN, and no smaller step can recover from it. The stop of offset sample 3 and a calcmp stop described below leave the same NaN.

The stop time of that deck did not move with any of these settings, one at a time: itl4 of 3, 40 and 200, trap integration, maxord 1, gmin 1e-15, vntol 1e-5, chgtol 1e-16, the Sparse solver in place of KLU, pivtol 1e-10. It went away with the clock delayed by 10 ps, with a maximum step of 10 ns or 3 ns instead of 100 ns, with abstol 1e-10 and with pivrel 1e-2. The settings that cannot change the trajectory before the stop (itl4, trap on a 100 ns grid, the solver) left it in place to the last digit, so the trigger is the state at that time point, not an accumulated error.

## Reruns with a raised pivot threshold

Scratch copies of the decks of the clean-clone run (the run folders of ff68ef8, whose cal_cmp is the present one with the long-channel swap inverter, extracted int1_core) with only the option changed:

| deck | without | pivrel 1e-2 | pivrel 0.1 | other |
| --- | --- | --- | --- | --- |
| cal ss_cold sample 5 | stop 9.31458 µs | ends | ends | |
| cal ss_cold sample 4 | stop 24.3303 µs | same stop | ends | |
| cal ss_cold nominal | ends | ends, figures equal | ends, figures equal | abstol 1e-10: stop at 24.9396 µs |
| offset ss_cold sample 3 | stop 20.4268 µs | same stop | same stop | pivrel 0.5: same stop |
| offset ss_cold sample 7 | stop 17.164 µs | stop 41.41 µs, loop running | ends, -0.88 mV | |
| vddfirst tt | stop 24.9396 µs | ends | ends | |
| vddfirst ff_hot | stop 17.1531 µs | ends | ends | |
| loop ss_cold | stop 29.9644 µs | same stop | stop 33.84 µs, node out | |
| loop ff_hot | stop 81.52 µs | stop 148.2 µs, node gp | not run | |

abstol 1e-10 also removed four of these stops, but it created new ones in decks that had ended (cal ss_cold nominal, and offset sample 3 and 7 moved to other stops), so we did not keep it. pivrel 1 took offset sample 3 past 20.43 µs, but it made the cal deck about three times slower, so we did not keep it either.

With pivrel 0.1, the cal deck at tt, ss_cold and ff_hot gave the same code, time constants, K2 and switch figures as the clean-clone run, equal to five or six significant digits (tau_err_pct -1.38111 against -1.3811 at tt, -4.03358 at ss_cold in both). Its CPU time stayed within the spread of a loaded machine (211, 237 and 228 s against 217, 202 and 209 s).

## The raised threshold in every deck

We then ran the clean-clone CI with pivrel 0.1 in the options of every deck (commit 008df32, stopped by hand after 20 minutes). The five offset samples that ended in both runs gave the same offset within 6 µV (sample 1: 0.8717 against 0.8668 mV, sample 6: -10.2192 against -10.2246 mV), and cal at tt gave the same figures. But the running loop stopped in more places than before: the loop at ff_hot at 29.94 µs instead of 81.52 µs, the ripple run at ss_cold at 37.49 µs and at ff_hot at 59.63 µs, where both had ended before, and the loop at ss_cold at 33.84 µs. Offset sample 3 stopped at 20.4268 µs as before. That run had the extracted int1_core and schematics of the other cells, as every run of this note. The vdd-first run at ss_cold, which had ended without the option, gave the same 1.47647 V and 1.6236 µA with it in the clean-clone run of e43a0f0. We therefore set the option in the three decks whose stops it removed (`benches/search_solver.inc`) and not in the loop, ripple and stress decks.

## What is left

- offset sample 3 stops at 20.4268 µs with pivrel up to 0.5. That is 44 ns after a falling clk edge, the instant at which delay_p of cal_cmp starts to rise and fires the latch. In the last accepted points delay_n sits near mid-rail while delay_rc still ramps at about 25 mV/ns, and nand_n3, the floating stack node of the clear input of the SR latch, sits at -0.125 V.
- A calcmp variant with an RC swap delay and 100 fF from each latch input to vss (`cal_cmp-preamp-offset-storage.md`, not kept) stopped in tt sample 7 at 5.94354 µs, again as delay_p began to rise, with any pivrel up to 1, with trap, with Sparse and with gmin 1e-10; abstol 1e-10 ended it. Replacing any single rppd of cal_cmp by an ideal resistor of the same value, or changing the bench's 1 Ω supply resistor by 0.1 %, also ended it, while removing the output load moved the stop to 21.57 µs. 42 copies of that deck at the default pivrel, with the clk series resistor changed in steps of 0.0137 %, gave one stop. We did not keep that variant.
- The loop stops with the bridge PMOS on and cmp_ct deciding (`hbridge-loop-stop-pmos-on.md`).

The common point of the first two is a slow RC ramp through two minimum inverters into the firing gates: near the trip point the pair has a gain of several hundred, and the nodes between them have time constants of picoseconds against steps of 0.4 ns. We suspect a Newton attempt that runs away there, after which the solution holds NaN. We did not find the device that first returns NaN, and we did not try a Schmitt trigger or a capacitor on delay_n, which would be the next step.
