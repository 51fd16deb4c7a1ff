Dogla output offset at zero input
.include "$ROOT/circuits/integ1.spice"
.include "$ROOT/circuits/integ2.spice"
.include "$ROOT/circuits/lpf.spice"
.include "$ROOT/circuits/loop_filter.spice"
.include "$ROOT/circuits/dogla.spice"
.include "$ROOT/build/stimuli/pwm_m00.inc"

* SOLVER
* A pivot threshold of 0.1 ends the runs that stopped with NaN in the solution at the
* decision edges of the search. The loop, ripple and stress decks keep the default, where
* it only moved the stops of the running loop (doc/notes/sim-pivot-threshold.md).
.options pivrel=0.1

.param ripple=0
.include "$ROOT/benches/whole_loop.inc"
.save v(pwm_in) v(out) v(recv) v(mid) v(pvdd) v(cal_done) i(vvdd)
+ v(xdut.xfilter.spa) v(xdut.xfilter.sna)

.tran 20n 50u 0 100n

.control
run
rusage everything
wrdata offset.txt v(pwm_in) v(out) v(recv) v(mid) v(pvdd) v(cal_done) i(vvdd) v(xdut.xfilter.spa) v(xdut.xfilter.sna)
.endc
.end
