Dogla ripple rejection, zero input, 100 mV at 20 kHz on the half-bridge rail
.include "$ROOT/circuits/integ1.spice"
.include "$ROOT/circuits/integ2.spice"
.include "$ROOT/circuits/lpf.spice"
.include "$ROOT/circuits/loop_filter.spice"
.include "$ROOT/circuits/power_stage.spice"
.include "$ROOT/circuits/dogla.spice"
.include "$ROOT/build/stimuli/pwm_m00.inc"

.param ripple=0.1
.include "$ROOT/benches/whole_loop.inc"
.save v(pwm_in) v(out) v(recv) v(mid) v(pvdd) v(cal_done) i(vvdd)
+ v(xdut.xfilter.spa) v(xdut.xfilter.sna)

* The step is capped at 10 ns for the decisions of the search (doc/notes/sim-newton-runaway.md).
.tran 20n 86.5u 0 10n

.control
run
rusage everything
wrdata ripple.txt v(pwm_in) v(out) v(recv) v(mid) v(pvdd) v(cal_done) i(vvdd) v(xdut.xfilter.spa) v(xdut.xfilter.sna)
.endc
.end
