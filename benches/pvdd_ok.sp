pvdd_ok thresholds, supply currents and start-up on slow pvdd ramps

* VDD FIRST
* pvdd moves at 1 mV/us from 2.4 to 2.9 V and from 2.95 to 2.5 V, where the thresholds lie.
* A run four times slower moved them by less than 2 mV.
Vvdd vdd_src 0 pwl(0 0 10u {vdd})
Rvdd vdd_src vdd 1
Vpvdd pvdd_src 0 pwl(0 0 20u 0 60u 2.4 560u 2.9 600u 3.6 650u 3.6 700u 2.95 1150u 2.5 1170u 2.3 1200u 2.3 1250u {pvdd})
Rpvdd pvdd_src pvdd 1
Vref vref_src 0 0.6
Rref vref_src vref 1k
Vgnd vss 0 0
Cok ok vss 10f

Xdut pvdd vref ok vdd vss pvdd_ok

* PVDD FIRST
Vvdd2 vdd2_src 0 pwl(0 0 100u 0 110u {vdd})
Rvdd2 vdd2_src vdd2 1
Vpvdd2 pvdd2_src 0 pwl(0 0 10u {pvdd})
Rpvdd2 pvdd2_src pvdd2 1
Rref2 vref_src vref2 1k
Cok2 ok2 vss 10f

Xlate pvdd2 vref2 ok2 vdd2 vss pvdd_ok

.control
save v(vdd) v(pvdd) v(ok) i(Vvdd) i(Vpvdd) v(ok2) v(vdd2) v(vref) v(vref2)
+ v(xdut.tap) v(xdut.hyst) v(xdut.nbias) v(xdut.pbias) v(xdut.nres) v(xdut.start) v(xdut.tail)
+ v(xdut.load) v(xdut.out1) v(xdut.out2) v(xdut.good) v(xdut.okb)
+ v(xlate.tap) v(xlate.hyst) v(xlate.nbias) v(xlate.pbias) v(xlate.nres) v(xlate.start) v(xlate.tail)
+ v(xlate.load) v(xlate.out1) v(xlate.out2) v(xlate.good) v(xlate.okb)
tran 0.2u 1400u 0 1u

* THRESHOLDS
meas tran vdd_level avg v(vdd) from=15u to=20u
let half = vdd_level / 2
meas tran rise_v find v(pvdd) when v(ok)=$&half rise=1 from=20u
meas tran fall_v find v(pvdd) when v(ok)=$&half fall=1 from=650u
let hyst_mv = (rise_v - fall_v) * 1e3

* SUPPLY CURRENTS
meas tran ivdd avg i(Vvdd) from=1300u to=1400u
meas tran ipvdd avg i(Vpvdd) from=1300u to=1400u
meas tran ok_settled min v(ok) from=1300u to=1400u
let ivdd_ua = -ivdd * 1e6
let ipvdd_ua = -ipvdd * 1e6
let settled_ok_v = ok_settled

* START-UP
* startup_low_v covers pvdd below 2 V with vdd up, startup_ramp_v the vdd ramp itself.
meas tran startup_low_v max v(ok) from=10u to=53u
meas tran startup_ramp_v max v(ok) from=0 to=10u
meas tran late_ok_v min v(ok2) from=300u to=1400u
meas tran late_ramp_v max v(ok2) from=0 to=100u

* LV DEVICE VOLTAGES
* Every lv terminal sits on one of these nodes or on vss, so the largest node voltage less
* the lowest (or zero) bounds the voltage across any terminal pair.
let lv_top = vector(30)
let lv_bottom = vector(30)
let lv_top[0] = vecmax(v(vdd))
let lv_top[1] = vecmax(v(vref))
let lv_top[2] = vecmax(v(xdut.tap))
let lv_top[3] = vecmax(v(xdut.hyst))
let lv_top[4] = vecmax(v(xdut.nbias))
let lv_top[5] = vecmax(v(xdut.pbias))
let lv_top[6] = vecmax(v(xdut.nres))
let lv_top[7] = vecmax(v(xdut.start))
let lv_top[8] = vecmax(v(xdut.tail))
let lv_top[9] = vecmax(v(xdut.load))
let lv_top[10] = vecmax(v(xdut.out1))
let lv_top[11] = vecmax(v(xdut.out2))
let lv_top[12] = vecmax(v(xdut.good))
let lv_top[13] = vecmax(v(xdut.okb))
let lv_top[14] = vecmax(v(ok))
let lv_top[15] = vecmax(v(vdd2))
let lv_top[16] = vecmax(v(vref2))
let lv_top[17] = vecmax(v(xlate.tap))
let lv_top[18] = vecmax(v(xlate.hyst))
let lv_top[19] = vecmax(v(xlate.nbias))
let lv_top[20] = vecmax(v(xlate.pbias))
let lv_top[21] = vecmax(v(xlate.nres))
let lv_top[22] = vecmax(v(xlate.start))
let lv_top[23] = vecmax(v(xlate.tail))
let lv_top[24] = vecmax(v(xlate.load))
let lv_top[25] = vecmax(v(xlate.out1))
let lv_top[26] = vecmax(v(xlate.out2))
let lv_top[27] = vecmax(v(xlate.good))
let lv_top[28] = vecmax(v(xlate.okb))
let lv_top[29] = vecmax(v(ok2))
let lv_bottom[0] = vecmin(v(vdd))
let lv_bottom[1] = vecmin(v(vref))
let lv_bottom[2] = vecmin(v(xdut.tap))
let lv_bottom[3] = vecmin(v(xdut.hyst))
let lv_bottom[4] = vecmin(v(xdut.nbias))
let lv_bottom[5] = vecmin(v(xdut.pbias))
let lv_bottom[6] = vecmin(v(xdut.nres))
let lv_bottom[7] = vecmin(v(xdut.start))
let lv_bottom[8] = vecmin(v(xdut.tail))
let lv_bottom[9] = vecmin(v(xdut.load))
let lv_bottom[10] = vecmin(v(xdut.out1))
let lv_bottom[11] = vecmin(v(xdut.out2))
let lv_bottom[12] = vecmin(v(xdut.good))
let lv_bottom[13] = vecmin(v(xdut.okb))
let lv_bottom[14] = vecmin(v(ok))
let lv_bottom[15] = vecmin(v(vdd2))
let lv_bottom[16] = vecmin(v(vref2))
let lv_bottom[17] = vecmin(v(xlate.tap))
let lv_bottom[18] = vecmin(v(xlate.hyst))
let lv_bottom[19] = vecmin(v(xlate.nbias))
let lv_bottom[20] = vecmin(v(xlate.pbias))
let lv_bottom[21] = vecmin(v(xlate.nres))
let lv_bottom[22] = vecmin(v(xlate.start))
let lv_bottom[23] = vecmin(v(xlate.tail))
let lv_bottom[24] = vecmin(v(xlate.load))
let lv_bottom[25] = vecmin(v(xlate.out1))
let lv_bottom[26] = vecmin(v(xlate.out2))
let lv_bottom[27] = vecmin(v(xlate.good))
let lv_bottom[28] = vecmin(v(xlate.okb))
let lv_bottom[29] = vecmin(v(ok2))
let lv_low = vecmin(lv_bottom)
if lv_low > 0
  let lv_low = 0
end
let lv_peak_v = vecmax(lv_top) - lv_low

echo "rise_v = $&rise_v"
echo "fall_v = $&fall_v"
echo "hyst_mv = $&hyst_mv"
echo "ivdd_ua = $&ivdd_ua"
echo "ipvdd_ua = $&ipvdd_ua"
echo "settled_ok_v = $&settled_ok_v"
echo "startup_low_v = $&startup_low_v"
echo "startup_ramp_v = $&startup_ramp_v"
echo "late_ok_v = $&late_ok_v"
echo "late_ramp_v = $&late_ramp_v"
echo "lv_peak_v = $&lv_peak_v"
rusage everything
.endc

.end
