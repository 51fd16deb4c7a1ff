Dogla device voltages over power-up, reset, calibration and running
.include "$ROOT/circuits/integ1.spice"
.include "$ROOT/circuits/integ2.spice"
.include "$ROOT/circuits/lpf.spice"
.include "$ROOT/circuits/loop_filter.spice"
.include "$ROOT/circuits/power_stage.spice"
.include "$ROOT/circuits/dogla.spice"
.include "$ROOT/build/stimuli/pwm_m08.inc"

.param ripple=0
.include "$ROOT/benches/whole_loop.inc"

* Every node is saved, because the post-processing reads the terminals of every MOS device.
* The run ends past the negative peak of the 10 kHz input, so both extremes of the duty cycle are seen.
* The step is capped at 10 ns for the decisions of the search (doc/notes/sim-newton-runaway.md).
.tran 20n 76u 0 10n

.control
set filetype=binary
run
rusage everything
write stress.raw
.endc
.end
