Dogla whole loop at modulation 0.8 and 10 kHz
.include "$ROOT/circuits/integ1.spice"
.include "$ROOT/circuits/integ2.spice"
.include "$ROOT/circuits/lpf.spice"
.include "$ROOT/circuits/loop_filter.spice"
.include "$ROOT/circuits/power_stage.spice"
.include "$ROOT/circuits/dogla.spice"
.include "$ROOT/build/stimuli/pwm_m08.inc"

.param ripple=0
.include "$ROOT/benches/whole_loop.inc"
.save v(pwm_in) v(out) v(recv) v(mid) v(pvdd) v(cal_done) i(vvdd)
+ v(xdut.xfilter.spa) v(xdut.xfilter.sna)
+ v(xdut.xfilter.v2p) v(xdut.xfilter.v2n) v(xdut.xfilter.v3p) v(xdut.xfilter.v3n)

* The step is capped at 10 ns for the decisions of the search (doc/notes/sim-newton-runaway.md).
.tran 20n 159.5u 0 10n

.control
run
rusage everything
wrdata loop.txt v(pwm_in) v(out) v(recv) v(mid) v(pvdd) v(cal_done) i(vvdd) v(xdut.xfilter.spa) v(xdut.xfilter.sna) v(xdut.xfilter.v2p) v(xdut.xfilter.v2n) v(xdut.xfilter.v3p) v(xdut.xfilter.v3n)
.endc
.end
