# driver bench: gate edges counted from the supply ramp

The first driver bench took the dead time from the fifth falling and rising crossing of each gate. At ss_cold it printed no rising dead time and 1307 ns for the falling one. A gate crossing its threshold while pvdd ramped up counted as an edge, so the crossings paired with the wrong period.

Every output and gate edge is now searched from the input crossing that causes it, one edge at a time, and a search that finds nothing turns into an obviously failing value in place of the last good one.
