# Loop stops at the comparator decision with the bridge PMOS on

With the loop running, the loop bench at ff_hot and at ss_cold stops on 'timestep too small' at a 1.25e-19 s step, with the trouble reported at the bridge PMOS gate (xdut.gp) or at out. The stop is not fixed. Later runs traced it to a Newton attempt that runs away in the PSP models of the level shifter and gate driver when the step reaches into a decision (`sim-newton-runaway.md`).

## What the stops have in common

We dumped every node voltage up to the stop in scratch copies of the generated loop decks (`.save all` in place of the bench's list, run with the same `.tran` line as signoff). The figures below are from the schematic.

| run | stop | trouble node | bridge state | time after the PWM input's falling edge |
| --- | --- | --- | --- | --- |
| ss_cold, scratch deck, tstart 74.5 us and tstop 80 us | 77.61 us | out | PMOS on, out 3.013 V, coil current -14 mA | 72 ns |
| ss_cold with pad, build/work/bridge-loop-sscold-pad | 68.52 us | out | PMOS on, out 3.007 V | 70 ns |
| ff_hot with pad, build/work/bridge-loop-ffhot-pad and its scratch copy | 45.38 us | xdut.gp | PMOS on, out 3.570 V, coil current +47 mA | 54 ns |
| ff_hot without pad, first-cut figure | 72.4 us | xdut.gp | not dumped | not dumped |

In every dump the output stage is static over the last 20 ns before the stop. gp and gn sit within 15 uV of vss, out moves by under 0.1 mV and the level shifter ahead of the driver has not switched. The only nodes that move are the third stage and the output latch of cmp_ct (sp, sn, op, on, xn). At ss_cold sp falls from 1.05 V to 0.56 V in the last 3.5 ns. At ff_hot it falls from 1.29 V to 1.11 V in the last 6 ns. The solver then cuts the step by eight each time down to the minimum without converging. No stop was seen at the opposite decision, with the NMOS on and out tied to vss.

The stops are sensitive to the time-point sequence. The ff_hot scratch deck with tstart 71.9 us and tstop 80 us ran through 72.4 us and on to 80 us. Adding the output pad of `hbridge-out-pad-clamp.md` moved the ff_hot stop from 72.4 us to 45.38 us and the ss_cold stop from 75.0 us to 68.52 us. With the pad, the loop at tt still runs to its end (build/work/bridge-loop-tt-pad): 99 periods, 0 skipped pulses, gain error -0.012 dB, idd 0.505 mA.

## Open points

The dumps put the trigger in the cmp_ct decision, while the trouble is reported on the nodes that are tied to pvdd through the PMOS that is on. We did not find the link. The next steps are:

- In cmp_ct, drive sn and sp from both sides at once. When sp falls, sn rises only from 0.01 V to 0.08 V at ss_cold, so both output inverters see a low input for a few ns and xn and xp are driven high together against the keepers.
- Check whether the large pvdd decoupling (1 uF with no series resistance at the pvdd node) is what leaves the PMOS-side nodes without convergence when the step is cut. A deck with that capacitor given a realistic ESR would show it.

The ff_hot row of the stress bench (stress_lv) was not run.
