* A pivot threshold of 0.1 ends the runs that stopped with NaN in the solution at the
* decision edges of the search. The loop, ripple and stress decks keep the default, where
* it only moved the stops of the running loop (doc/notes/sim-pivot-threshold.md).
.options pivrel=0.1
