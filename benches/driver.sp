* Dogla driver path: lvl_shift, gate_drv and hbridge into the receiver load

.param vdd_on=1
.param period=1302.083n
.param start=3u

* SUPPLIES
* pvdd has 1 uF of ideal decoupling at the cell pins, behind 50 mohm.
Vpvdd pvdd_src 0 pwl(0 0 1u {pvdd})
Rpvdd pvdd_src pvdd 50m
Cpvdd pvdd 0 1u
Vvdd vdd_src 0 pwl(0 0 1u {vdd*vdd_on})
Rvdd vdd_src vdd 1

* MID-RAIL RETURN
Vmid mid_src 0 pwl(0 0 1u {pvdd/2})
Rmid mid_src mid 0.1

* PWM INPUT
* Six periods at 50 %, then two at 10 % and two at 90 %.
Vpwm pwm_src 0 pwl(0 0
+ {start} 0 {start+1n} {vdd} {start+0.5*period} {vdd} {start+0.5*period+1n} 0
+ {start+1*period} 0 {start+1*period+1n} {vdd} {start+1.5*period} {vdd} {start+1.5*period+1n} 0
+ {start+2*period} 0 {start+2*period+1n} {vdd} {start+2.5*period} {vdd} {start+2.5*period+1n} 0
+ {start+3*period} 0 {start+3*period+1n} {vdd} {start+3.5*period} {vdd} {start+3.5*period+1n} 0
+ {start+4*period} 0 {start+4*period+1n} {vdd} {start+4.5*period} {vdd} {start+4.5*period+1n} 0
+ {start+5*period} 0 {start+5*period+1n} {vdd} {start+5.5*period} {vdd} {start+5.5*period+1n} 0
+ {start+6*period} 0 {start+6*period+1n} {vdd} {start+6.1*period} {vdd} {start+6.1*period+1n} 0
+ {start+7*period} 0 {start+7*period+1n} {vdd} {start+7.1*period} {vdd} {start+7.1*period+1n} 0
+ {start+8*period} 0 {start+8*period+1n} {vdd} {start+8.9*period} {vdd} {start+8.9*period+1n} 0
+ {start+9*period} 0 {start+9*period+1n} {vdd} {start+9.9*period} {vdd} {start+9.9*period+1n} 0)
Rpwm pwm_src pwm 1k

* ENABLE
Ren vdd en_lv 1k

* DEVICE UNDER TEST
Xshift pwm cmd cmdb vdd pvdd 0 lvl_shift
Xshift_en en_lv en enb vdd pvdd 0 lvl_shift
Xdrv cmd en gp gn pvdd 0 gate_drv
Xbridge gp gn out pvdd 0 hbridge

* OUTPUT PAD
* Same pad and ESD diodes as at the out pin of dogla, so the dead-time
* swing of out is clamped as on the chip.
Xesdhi1 pvdd out 0 diodevdd_4kv
Xesdhi2 pvdd out 0 diodevdd_4kv
Xesdlo1 pvdd out 0 diodevss_4kv
Xesdlo2 pvdd out 0 diodevss_4kv
XCpad out 0 cap_cmim w=8.2u l=8.2u

* LOAD
* 10 uH with Q 20 at 768 kHz, then the 32 ohm receiver.
Vsense out coil 0
Lcoil coil coil_r 10u
Rcoil coil_r rx 2.41
Rrx rx mid 32

.control
save v(pwm) v(out) v(gp) v(gn) v(vdd) v(pvdd) i(vsense) i(vpvdd) i(vvdd)
tran 10n 16.5u

let period = 1302.083e-9
let start = 3e-6
let n = length(v(vdd)) - 1
let vh = v(vdd)[n]/2
let ph = v(pvdd)[n]/2
let gpth = v(pvdd)[n] - 0.7

* DELAY
* Worst edge over all ten pulses. Edges of out are searched from each input
* crossing, so a lost pulse shows up as a long delay. A failed meas keeps its
* old value in a loop, so each result is cleared first and a stale one
* turns into a 1 s delay.
let tr = 0
let tf = 0
let k = 1
while k <= 10
  let tin = 0
  let tout = 0
  meas tran tin when v(pwm)=$&vh rise=$&k
  meas tran tout when v(out)=$&ph rise=1 td=$&tin
  if tout > tin
    let tr = max(tr, tout - tin)
  else
    let tr = 1
  end
  let tin = 0
  let tout = 0
  meas tran tin when v(pwm)=$&vh fall=$&k
  meas tran tout when v(out)=$&ph fall=1 td=$&tin
  if tout > tin
    let tf = max(tf, tout - tin)
  else
    let tf = 1
  end
  let k = k + 1
end

* DEAD TIME
* A device counts as turned off or on when its gate passes 0.7 V from its
* source (gn = 0.7 V, gp = pvdd - 0.7 V). dead_rise runs from the NMOS
* turning off to the PMOS turning on, dead_fall from the PMOS turning off to
* the NMOS turning on. Both are taken on every edge of the ten pulses, and a
* failed search gives 0.
let dr_min = 1
let dr_max = 0
let df_min = 1
let df_max = 0
let k = 1
while k <= 10
  let toff = 0
  let ton = 0
  meas tran tin when v(pwm)=$&vh rise=$&k
  meas tran toff when v(gn)=0.7 fall=1 td=$&tin
  meas tran ton when v(gp)=$&gpth fall=1 td=$&toff
  let dead = max(ton - toff, 0)
  let dr_min = min(dr_min, dead)
  let dr_max = max(dr_max, dead)
  let toff = 0
  let ton = 0
  meas tran tin when v(pwm)=$&vh fall=$&k
  meas tran toff when v(gp)=$&gpth rise=1 td=$&tin
  meas tran ton when v(gn)=0.7 rise=1 td=$&toff
  let dead = max(ton - toff, 0)
  let df_min = min(df_min, dead)
  let df_max = max(df_max, dead)
  let k = k + 1
end

* ON-RESISTANCE
* on-state drop 20 ns before each edge of the fifth period
meas tran trf when v(pwm)=$&vh fall=5
meas tran trr when v(pwm)=$&vh rise=6
let tp = trf - 20e-9
let tn = trr - 20e-9
meas tran vp find v(pvdd) at=$&tp
meas tran vop find v(out) at=$&tp
meas tran ip find i(vsense) at=$&tp
meas tran von find v(out) at=$&tn
meas tran inn find i(vsense) at=$&tn

* SUPPLY CURRENTS
* over periods 3 to 5
let t0 = start + 2*period
let t1 = start + 5*period
meas tran ipv avg i(vpvdd) from=$&t0 to=$&t1
meas tran ivd avg i(vvdd) from=$&t0 to=$&t1

* PVDD PATH CURRENT
* PVDD current less the coil current that the high side passes to the load while
* out lies above mid-rail, leaving gate charge, shoot-through and clamp leakage
let carried = i(vsense) * (v(out) gt ph)
meas tran load avg carried from=$&t0 to=$&t1

* REPORT
let x = tr*1e9
echo "tpd_rise_ns = $&x"
let x = tf*1e9
echo "tpd_fall_ns = $&x"
* Each dead time is reported as the edge furthest from the middle of the
* 3 to 8 ns window, so one figure covers both of its limits.
let x = dr_min
if abs(dr_max - 5.5e-9) > abs(dr_min - 5.5e-9)
  let x = dr_max
end
let x = x*1e9
echo "dead_rise_ns = $&x"
let x = df_min
if abs(df_max - 5.5e-9) > abs(df_min - 5.5e-9)
  let x = df_max
end
let x = x*1e9
echo "dead_fall_ns = $&x"
let x = (-ipv - load) * 1e6
echo "ipvdd_path_ua = $&x"
if ip > 10e-3
  let x = (vp - vop)/ip
  echo "ron_p_ohm = $&x"
end
if inn < -10e-3
  let x = -von/inn
  echo "ron_n_ohm = $&x"
end
let x = -ipv*1e3
echo "ipvdd_ma = $&x"
let x = -ivd*1e6
echo "ivdd_ua = $&x"

* SECOND RUN WITHOUT VDD
* pvdd ramps up with vdd held at 0 while the PWM source keeps toggling.
alterparam vdd_on=0
reset
tran 10n 8u
let x = vecmax(abs(i(vsense)))*1e3
echo "off_current_ma = $&x"
rusage everything
.endc
.end
