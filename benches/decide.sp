Dogla comparator decisions through the power path under seeded crossing ramps
.include "$ROOT/circuits/power_stage.spice"
.include "$ROOT/build/stimuli/decide_s1.inc"

.param start=3u
.param stop={start+85u}
.param vcm={0.55*vdd}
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

* COMPARATOR
* ib comes from its own rail, as in the cmp bench.
Vbias biasrail 0 {vdd}
Iib biasrail ib 5u
* rst holds q low over the supply ramp and is released 1 us before the pattern starts.
Vrst rst_src 0 pwl(0 0 1u {vdd} 2u {vdd} 2.001u 0)
Rrst rst_src rst 1k
Rap apsrc ap 1k
Ran ansrc an 1k
Rbp bpsrc bp 1k
Rbn bnsrc bn 1k
Xcmp ap an bp bn rst q qb ib vdd 0 cmp_ct
Cwq q 0 5f   ; wire load, as in the loop

* ENABLE
Ren vdd en_lv 1k
Xshift_en en_lv en_hv en_hvb vdd pvdd 0 lvl_shift

Xdut q en_hv out vdd pvdd 0 power_stage

* RECEIVER
Lcoil out coil 10u
Rcoil coil recv 2.41
Rrecv recv mid 32

.save v(ap) v(an) v(bp) v(bn) v(q) v(vdd) v(out) v(xdut.gp) v(xdut.gn) v(pvdd)

* The running benches' settings: gear, reltol 1e-4 and a 10 ns step cap.
.tran 20n {stop} 0 10n

.control
* Time-point budget, counted and not timed: a run stops at 90,000 points, against
* the 58,500 that seed 2 took at ss_cold, and counts as a stop.
stop after 90000
run
rusage everything
let last = length(time) - 1
let reached_us = time[last] * 1e6
let stops = 0
if time[last] < soak_stop - 1e-9
  let stops = 1
end
echo "stops = $&stops"
echo "reached_us = $&reached_us"
let summed = v(ap) - v(an) + v(bp) - v(bn)
wrdata decide.txt summed v(q) v(vdd) v(out) v(xdut.gp) v(xdut.gn) v(pvdd)
.endc
.end
