Dogla audio-band noise estimate of the first summing network and integrator
.include "$ROOT/circuits/integ1.spice"
.include "$ROOT/circuits/integ2.spice"

* SUPPLIES AND REFERENCES
Vvdd vdd 0 {vdd}
Vpvdd pvdd 0 {pvdd}
Vmid mid 0 {pvdd/2}
Vx x 0 dc {pvdd/2} ac 1
Vxb xb 0 {pvdd/2}
Vout out 0 {pvdd/2}
Vref vref 0 0.6
XRvt vdd vcm 0 rppd w=2u l=2000u
XRvb vcm 0 0 rppd w=2u l=2444u

* RUNNING STATE
* Calibration off, shunts off, middle code, no reset.
Vcal cal 0 0
Vdrive drive 0 0
Vrunb runb 0 0
Vrst rst 0 0
Vc4 c4 0 {vdd}
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0

Xbias vdd 0 ib1 ib2 ib3 ib4 bias
Xsum x xb mid out pvdd sp sn cal drive runb vref vdd 0 sum_net
Xint1 sp sn v1p v1n vcm ib1 rst c0 c1 c2 c3 c4 vdd 0 integ1
Xint2 v1p v1n v2p v2n vcm ib2 rst c0 c1 c2 c3 c4 vdd 0 integ2
Cb3 ib3 0 1p
Cb4 ib4 0 1p
XNb3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=1u
XNb4 ib4 ib4 0 0 sg13_lv_nmos w=2u l=1u

.control
option sparse
noise v(v1p,v1n) vx dec 20 20 20k
setplot noise2
let out_uv = inoise_total * 1e6 * 0.929733
echo "out_uv = $&out_uv"
rusage everything
.endc
.end
