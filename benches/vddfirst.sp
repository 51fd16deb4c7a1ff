Dogla with vdd up and the half-bridge rail absent
.include "$ROOT/circuits/integ1.spice"
.include "$ROOT/circuits/integ2.spice"
.include "$ROOT/circuits/lpf.spice"
.include "$ROOT/circuits/loop_filter.spice"
.include "$ROOT/circuits/power_stage.spice"
.include "$ROOT/circuits/dogla.spice"
.include "$ROOT/build/stimuli/pwm_m08.inc"

* SOLVER
.include "$ROOT/benches/search_solver.inc"

* SUPPLIES
* pvdd and mid stay at zero through their source resistance while vdd ramps up,
* the search runs and the input keeps switching.
Vvdd vdd_src 0 pwl(0 0 2u {vdd})
Rvdd vdd_src vdd 1
Cvdd vdd 0 100n
Rpvdd pvdd 0 50m
Rmid mid 0 0.1

* INPUTS
Rpwm pwm_src pwm_in 1k
Vclk clk_src 0 pulse(0 {vdd} 0.2u 1n 1n 650.04n 1.302083u)
Rclk clk_src clk 1k
Vrst rst_src 0 pwl(0 0 3u 0 3.001u {vdd})
Rrst rst_src rst_n 1k
Vref vref_src 0 pwl(0 0 2u 0.6)
Rref vref_src vref 1k

* RECEIVER
Lcoil out coil 10u
Rcoil coil recv 2.41
Rrecv recv mid 32

Xdut pwm_in clk rst_n vref mid out cal_done cal_limit vdd pvdd 0 dogla
Ccal cal_done 0 10f
Climit cal_limit 0 10f

* Every node is saved, because the post-processing reads the terminals of every MOS device.
* The step is capped at 10 ns for the decisions of the search (doc/notes/sim-newton-runaway.md).
.tran 20n 25.5u 0 10n

.control
set filetype=binary
run
rusage everything
write stress.raw
.endc
.end
