* Dogla input replica: en gate, lvl_shift and in_replica into the summing resistors

* SUPPLIES
Vpvdd pvdd_src 0 pwl(0 0 1u {pvdd})
Rpvdd pvdd_src pvdd 50m
Cpvdd pvdd 0 1u
Vvdd vdd_src 0 pwl(0 0 1u {vdd})
Rvdd vdd_src vdd 1

* PWM INPUT
Vpwm pwm_src 0 pulse(0 {vdd} 3u 1n 1n 650n 1302.083n)
Rpwm pwm_src pwm 1k

* DEVICE UNDER TEST
* The enable input is tied to vdd, so the gate passes pwm.
Xpwmgate pwm_gated pwm vdd vdd 0 sg13g2_and2_1
Xshift pwm_gated cmd cmdb vdd pvdd 0 lvl_shift
Xreplica cmd x xb pvdd 0 in_replica

* SUMMING LOADS
* 318 kohm of rppd each, 2u wide, into a 0.87 V summing node, with 0.3 pF at
* the replica pin.
Vsum sum 0 0.87
Vsensex x xr 0
XRx xr sum 0 rppd w=2u l=2460u
Cx x 0 0.3p
Vsensexb xb xbr 0
XRxb xbr sum 0 rppd w=2u l=2460u
Cxb xb 0 0.3p

.control
save v(pwm) v(x) v(xb) v(vdd) v(pvdd) i(vsensex) i(vsensexb)
tran 10n 9u

let n = length(v(vdd)) - 1
let vh = v(vdd)[n]/2
let ph = v(pvdd)[n]/2

* MEASURE
* Delays run from pwm ahead of the en gate. Output edges are searched from the
* input crossings of the fourth period.
meas tran tin_rise when v(pwm)=$&vh rise=4
meas tran tin_fall when v(pwm)=$&vh fall=4
meas tran x_up when v(x)=$&ph rise=1 td=$&tin_rise
meas tran xb_down when v(xb)=$&ph fall=1 td=$&tin_rise
meas tran x_down when v(x)=$&ph fall=1 td=$&tin_fall
meas tran xb_up when v(xb)=$&ph rise=1 td=$&tin_fall
let xr = x_up - tin_rise
let xbf = xb_down - tin_rise
let xf = x_down - tin_fall
let xbr = xb_up - tin_fall

* on-state drop 50 ns before each edge of the fourth period
meas tran tin_next when v(pwm)=$&vh rise=5
let th = tin_fall - 50e-9
let tl = tin_next - 50e-9
meas tran vph find v(pvdd) at=$&th
meas tran xh find v(x) at=$&th
meas tran ixh find i(vsensex) at=$&th
meas tran xbl find v(xb) at=$&th
meas tran ixbl find i(vsensexb) at=$&th
meas tran vpl find v(pvdd) at=$&tl
meas tran xl find v(x) at=$&tl
meas tran ixl find i(vsensex) at=$&tl
meas tran xbh find v(xb) at=$&tl
meas tran ixbh find i(vsensexb) at=$&tl

* REPORT
let result = xr*1e9
echo "x_rise_ns = $&result"
let result = xf*1e9
echo "x_fall_ns = $&result"
let result = (xr - xf)*1e9
echo "x_skew_ns = $&result"
let result = max(abs(xr - xf), max(abs(xr - xbf), abs(xf - xbr)))*1e9
echo "asym_ns = $&result"
let rpx = (vph - xh)/ixh
let rnx = -xl/ixl
let rpxb = (vpl - xbh)/ixbh
let rnxb = -xbl/ixbl
let result = max(max(rpx, rnx), max(rpxb, rnxb))
echo "ron_ohm = $&result"
rusage everything
.endc
.end
