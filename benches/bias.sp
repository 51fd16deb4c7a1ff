bias reference start-up on a supply ramp

* SUPPLY RAMP
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 1
Vgnd vss 0 0

XDUT vdd vss ib1 ib2 ib3 ib4 bias

* BLOCK INPUT DIODES
Vsense1 ib1 d1 0
Vsense2 ib2 d2 0
Vsense3 ib3 d3 0
Vsense4 ib4 d4 0
XML1 d1 d1 vss vss sg13_lv_nmos w=2u l=1u ng=1
XML2 d2 d2 vss vss sg13_lv_nmos w=2u l=1u ng=1
XML3 d3 d3 vss vss sg13_lv_nmos w=2u l=1u ng=1
XML4 d4 d4 vss vss sg13_lv_nmos w=2u l=1u ng=1

.control
save v(vdd) i(Vsupply) i(Vsense1) i(Vsense2) i(Vsense3) i(Vsense4)
tran 20n 40u

let isum = i(Vsense1) + i(Vsense2) + i(Vsense3) + i(Vsense4)
meas tran t_vdd when v(vdd)=1.0 rise=1
meas tran isum_final avg isum from=38u to=40u
meas tran ib1_final avg i(Vsense1) from=38u to=40u
meas tran isupply_final avg i(Vsupply) from=38u to=40u
let threshold = 0.95 * isum_final
meas tran t_ready when isum=$&threshold rise=last

let startup_us = (t_ready - t_vdd) * 1e6
let ib_ua = ib1_final * 1e6
let idd_ua = -isupply_final * 1e6
echo "startup_us = $&startup_us"
echo "ib_ua = $&ib_ua"
echo "idd_ua = $&idd_ua"
rusage everything
.endc

.end
