* The search decks go back from KLU to the Sparse solver, whose relative pivot threshold
* of 0.1 ends the runs that stopped with NaN in the solution at the decision edges of the
* search. KLU does not take that threshold, and with it two of eight ss_cold cal samples
* stopped there again (doc/notes/sim-klu.md). The loop, ripple and stress decks keep KLU
* and the default threshold, where the threshold only moved the stops of the running loop
* (doc/notes/sim-pivot-threshold.md).
.options sparse pivrel=0.1
