continuous-time comparator delay on a 0.7 mV/ns summed input ramp

.param vcm = {0.55*vdd}
.param span = 30m
.param slope = 0.7e6
.param tramp = {2*span/slope}
.param trise = 2u
.param tfall = 3u

* SUPPLIES
Vsupply supply 0 pwl(0 0 1u {vdd})
Rsupply supply vdd 1
Vgnd vss 0 0
* ib comes from its own rail, so idd_ua is the cell alone.
Vbias biasrail 0 {vdd}
Iib biasrail ib 5u

* INPUTS
Vdiff diff 0 pwl(0 {-span} {trise} {-span} {trise+tramp} {span} {tfall} {span} {tfall+tramp} {-span})
Bap apsrc 0 v = {vcm} + 0.5*v(diff)
Ban ansrc 0 v = {vcm} - 0.5*v(diff)
Rap apsrc ap 1k
Ran ansrc an 1k
Vbp bpsrc 0 {vcm}
Vbn bnsrc 0 {vcm}
Rbp bpsrc bp 1k
Rbn bnsrc bn 1k

XDUT ap an bp bn 0 q qb ib vdd vss cmp_ct

* LEVEL SHIFTER INPUTS
Cq q vss 10f
Cqb qb vss 10f

.control
save v(q) v(qb) v(diff) v(vdd) i(Vsupply)
tran 0.1n 3.5u

meas tran vdd_level avg v(vdd) from=1.5u to=1.9u
let half = vdd_level / 2
meas tran t_zero_rise when v(diff)=0 rise=1
meas tran t_zero_fall when v(diff)=0 fall=1
meas tran t_q_rise when v(q)=$&half rise=1 from=1.5u
meas tran t_q_fall when v(q)=$&half fall=1 from=2.5u
meas tran isupply avg i(Vsupply) from=1.5u to=3.5u

let delay_rise_ns = (t_q_rise - t_zero_rise) * 1e9
let delay_fall_ns = (t_q_fall - t_zero_fall) * 1e9
let idd_ua = -isupply * 1e6
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "idd_ua = $&idd_ua"
rusage everything
.endc

.end
