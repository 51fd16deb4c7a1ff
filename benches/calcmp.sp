calibration comparator decisions at +/-2 mV around the divider threshold

.param vcm = {0.55*vdd}
.param period = {1/768k}
.param tstart = 2u
.param rsource = 1k
.param rmid = 82k
.param rlow = 18.5k
.param threshold = {0.6*rmid/(rsource + rmid + rlow)}

* Difference ap - an for the decisions at rising edges 0 to 5; rows 0 and 3 are far
* from the threshold and precede a close call of the opposite sign.
.param d0 = -0.6
.param d1 = {threshold + 2m}
.param d2 = {threshold - 2m}
.param d3 = 0.6
.param d4 = {threshold - 2m}
.param d5 = {threshold + 2m}

* A decision at 2 mV leaves under 1 mV on the latch inputs, which a loose reltol misjudges.
.options reltol=1e-4

* SUPPLY AND CLOCK
Vsupply supply 0 pwl(0 0 1u {vdd})
Rsupply supply vdd 1
Vgnd vss 0 0
Vclock clksrc 0 pulse(0 {vdd} {tstart} 1n 1n {period/2 - 1n} {period})
Rclock clksrc clk 1k

* THRESHOLD DIVIDER
Vref refsrc 0 0.6
Rref refsrc tp {rsource}
Rmid tp tn {rmid}
Rlow tn vss {rlow}

* HELD INTEGRATOR OUTPUT
* Each value changes 100 ns after the falling edge before its decision.
.param tc1 = {tstart + period/2 + 100n}
Vdiff diff 0 pwl(0 {d0}
+ {tc1} {d0} {tc1 + 1n} {d1}
+ {tc1 + period} {d1} {tc1 + period + 1n} {d2}
+ {tc1 + 2*period} {d2} {tc1 + 2*period + 1n} {d3}
+ {tc1 + 3*period} {d3} {tc1 + 3*period + 1n} {d4}
+ {tc1 + 4*period} {d4} {tc1 + 4*period + 1n} {d5})
Bap apsrc 0 v = {vcm} + 0.5*v(diff)
Ban ansrc 0 v = {vcm} - 0.5*v(diff)
Rap apsrc ap 1k
Ran ansrc an 1k

XDUT ap an tp tn clk q vdd vss cal_cmp

* BUF_1 INPUT
XLOAD qload q vdd vss sg13g2_buf_1

.control
save v(q) v(vdd) i(Vsupply)
tran 0.5n 9.9u

meas tran vdd_level avg v(vdd) from=1.5u to=1.9u
meas tran isupply avg i(Vsupply) from=1.9u to=9.7u
let half = vdd_level / 2
let tstart = 2u
let period = 1 / 768k
compose expect values 0 1 0 1 0 1
let errors = 0
let edge = 0
while edge < 6
  let t_early = tstart + edge * period + 100n
  let t_late = tstart + (edge + 1) * period - 10n
  let q_early = -1
  let q_late = -1
  meas tran q_early find v(q) at=$&t_early
  meas tran q_late find v(q) at=$&t_late
  if q_early < 0
    let errors = errors + 1
  else
    if (q_early gt half) ne expect[edge]
      let errors = errors + 1
    end
  end
  if q_late < 0
    let errors = errors + 1
  else
    if (q_late gt half) ne expect[edge]
      let errors = errors + 1
    end
  end
  let edge = edge + 1
end

let idd_ua = -isupply * 1e6
echo "errors = $&errors"
echo "idd_ua = $&idd_ua"
.endc

.end
