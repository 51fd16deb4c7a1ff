Dogla power path under a seeded PWM pattern
.include "$ROOT/circuits/power_stage.spice"
.include "$ROOT/build/stimuli/power_s1.inc"

.param start=3u
.param stop=133.5u
.csparam soak_start={start}
.csparam soak_stop={stop}

* SUPPLIES
* pvdd has 1 uF of decoupling at the cell pins, behind 50 mohm.
Vpvdd pvdd_src 0 pwl(0 0 1u {pvdd})
Rpvdd pvdd_src pvdd 50m
Cpvdd pvdd 0 1u
Vvdd vdd_src 0 pwl(0 0 1u {vdd})
Rvdd vdd_src vdd 1
Vmid mid_src 0 pwl(0 0 1u {pvdd/2})
Rmid mid_src mid 0.1

* INPUT AND ENABLE
* The pattern drives the power stage's level shifter as cmp_ct's output does in the loop.
Rpwm pwm_src q 1k
Ren vdd en_lv 1k
Xshift_en en_lv en_hv en_hvb vdd pvdd 0 lvl_shift

Xdut q en_hv out vdd pvdd 0 power_stage

* RECEIVER
Lcoil out coil 10u
Rcoil coil recv 2.41
Rrecv recv mid 32

.save v(q) v(out) v(xdut.gp) v(xdut.gn) v(pvdd) i(vpvdd) i(lcoil)

* The running benches' settings: gear, reltol 1e-4 and a 10 ns step cap.
.tran 20n {stop} 0 10n

.control
* Time-point budget, counted and not timed: the first 20,000 points must reach 10 us,
* where the power path takes about 5,700, and the run stops at 120,000, 1,200 a PWM
* period against the 865 to 915 that it takes at every corner. A run stopped by the
* budget counts as a stop, so a ringing driver fails within a minute instead of
* reaching the bench's time-out.
stop after 20000
run
let early = length(time)
let early_time = time[early - 1]
if early >= 20000 & early_time > 10e-6
  stop after 120000
  resume
end
rusage everything
let last = length(time) - 1
let reached_us = time[last] * 1e6
let stops = 0
if time[last] < soak_stop - 1e-9
  let stops = 1
end
echo "stops = $&stops"
echo "reached_us = $&reached_us"
wrdata power.txt v(q) v(out) v(xdut.gp) v(xdut.gn) v(pvdd) i(vpvdd) i(lcoil)
.endc
.end
