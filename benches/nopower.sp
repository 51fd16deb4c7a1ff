Dogla with the half-bridge rail up and vdd absent
.include "$ROOT/circuits/integ1.spice"
.include "$ROOT/circuits/integ2.spice"
.include "$ROOT/circuits/lpf.spice"
.include "$ROOT/circuits/loop_filter.spice"
.include "$ROOT/circuits/power_stage.spice"
.include "$ROOT/circuits/dogla.spice"
.include "$ROOT/build/stimuli/pwm_m08.inc"

* SUPPLIES
* vdd stays at zero through 1 ohm while pvdd ramps up and the input keeps switching.
Rvdd vdd 0 1
Vpvdd pvdd_src 0 pwl(0 0 2u {pvdd})
Rpvdd pvdd_src pvdd 50m
Cpvdd pvdd 0 1u
Vmid mid_src 0 pwl(0 0 2u {pvdd/2})
Rmid mid_src mid 0.1

* INPUTS
Rpwm pwm_src pwm_in 1k
Vclk clk_src 0 0
Rclk clk_src clk 1k
Vrst rst_src 0 0
Rrst rst_src rst_n 1k
Vref vref_src 0 0
Rref vref_src vref 1k

* RECEIVER
Lcoil out coil 10u
Rcoil coil recv 2.41
Rrecv recv mid 32

Xdut pwm_in clk rst_n vref mid out cal_done cal_limit vdd pvdd 0 dogla

.save v(pvdd) i(lcoil)
+ v(xdut.xfilter.xsuma.fxp) v(xdut.xfilter.xsuma.fon) v(xdut.xfilter.xsuma.fhn)
+ v(xdut.xfilter.xsumb.fxp) v(xdut.xfilter.xsumb.fon) v(xdut.xfilter.xsumb.fhn)
+ v(xdut.xfilter.spa) v(xdut.xfilter.sna) v(xdut.xfilter.spb) v(xdut.xfilter.snb)
.tran 20n 12u 0 100n

.control
run
meas tran peak0 max v(xdut.xfilter.xsuma.fxp) from=4u to=12u
meas tran peak1 max v(xdut.xfilter.xsuma.fon) from=4u to=12u
meas tran peak2 max v(xdut.xfilter.xsuma.fhn) from=4u to=12u
meas tran peak3 max v(xdut.xfilter.xsumb.fxp) from=4u to=12u
meas tran peak4 max v(xdut.xfilter.xsumb.fon) from=4u to=12u
meas tran peak5 max v(xdut.xfilter.xsumb.fhn) from=4u to=12u
meas tran peak6 max v(xdut.xfilter.spa) from=4u to=12u
meas tran peak7 max v(xdut.xfilter.sna) from=4u to=12u
meas tran peak8 max v(xdut.xfilter.spb) from=4u to=12u
meas tran peak9 max v(xdut.xfilter.snb) from=4u to=12u
let lv_peak_v = peak0
if peak1 > lv_peak_v
  let lv_peak_v = peak1
end
if peak2 > lv_peak_v
  let lv_peak_v = peak2
end
if peak3 > lv_peak_v
  let lv_peak_v = peak3
end
if peak4 > lv_peak_v
  let lv_peak_v = peak4
end
if peak5 > lv_peak_v
  let lv_peak_v = peak5
end
if peak6 > lv_peak_v
  let lv_peak_v = peak6
end
if peak7 > lv_peak_v
  let lv_peak_v = peak7
end
if peak8 > lv_peak_v
  let lv_peak_v = peak8
end
if peak9 > lv_peak_v
  let lv_peak_v = peak9
end
meas tran load_max max i(lcoil) from=4u to=12u
meas tran load_min min i(lcoil) from=4u to=12u
let load_peak_ma = 1e3 * abs(load_max)
if 1e3 * abs(load_min) > load_peak_ma
  let load_peak_ma = 1e3 * abs(load_min)
end
echo "lv_peak_v = $&lv_peak_v"
echo "load_peak_ma = $&load_peak_ma"
rusage everything
.endc
.end
