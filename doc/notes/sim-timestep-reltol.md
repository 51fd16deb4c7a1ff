# Whole-loop runs stop on "timestep too small" at reltol 1e-3

With reltol relaxed to 1e-3 for speed, the loop and cal benches stopped after a few microseconds with "Timestep too small", at varying places: the supply nodes, the gate of the bridge PMOS, or with no cause recorded. The same decks with static logic lines also stopped, so the logic was not the cause. Runs at 2e-4 and 3e-4 stopped as well.

At reltol 1e-4 and method gear, as the kit's own users recommend, a 12 us run of the running loop completed, and a second run, stopped by hand at 27 us, had passed every place where the looser runs stopped. We keep reltol at 1e-4 and take the longer run times, which the README states.

The bench also gained the board decoupling that a real supply has: 100 nF on vdd behind its 1 ohm, 1 uF on pvdd behind its 50 mOhm. Without it the vdd node holds only device capacitance, and every comparator edge moves it by tens of millivolts in picoseconds.
