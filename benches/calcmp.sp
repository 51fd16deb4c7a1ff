calibration comparator decisions at +/-2 mV around the divider threshold, with equal inputs, and its trip point

.param vcm = {0.55*vdd}
.param period = {1/768k}
.param trial = {2*period}
.param tstart = 2u
.param rsource = 10k
.param rtop = 23.01k
.param rmid = 255.58k
.param rlow = 41.34k
.param threshold = {0.6*rmid/(rtop + rmid + rlow)}

* Difference ap - an for decisions 0 to 6. Rows 0 and 3 are far from the threshold and
* precede a close call of the opposite sign, and row 6 has ap equal to an, as the inputs
* are while integrator 1 is shorted. With search = 1 every decision sees threshold + step.
.param search = 0
.param step = 0
.param d0 = {search > 0.5 ? threshold + step : -0.6}
.param d1 = {search > 0.5 ? threshold + step : threshold + 2m}
.param d2 = {search > 0.5 ? threshold + step : threshold - 2m}
.param d3 = {search > 0.5 ? threshold + step : 0.6}
.param d4 = {search > 0.5 ? threshold + step : threshold - 2m}
.param d5 = {search > 0.5 ? threshold + step : threshold + 2m}
.param d6 = {search > 0.5 ? threshold + step : 0}

* A 2 mV step leaves well under a millivolt on the latch inputs before it regenerates,
* which a loose reltol misjudges.
.options reltol=1e-4

* SUPPLY AND CLOCK
Vsupply supply 0 pwl(0 0 1u {vdd})
Rsupply supply vdd 1
Vgnd vss 0 0
* High for half a period in two, as the gated clock is in the first half of the hold
* period of each two-period trial.
Vclock clksrc 0 pulse(0 {vdd} {tstart} 1n 1n {period/2 - 1n} {trial})
Rclock clksrc clk 1k

* THRESHOLD DIVIDER
Vref refsrc 0 0.6
Rtop refsrc tp {rtop}
Rmid tp tn {rmid}
Rlow tn vss {rlow}

* HELD INTEGRATOR OUTPUT
* Each value changes 100 ns after the falling edge before its decision.
.param tc1 = {tstart + period/2 + 100n}
Vdiff diff 0 pwl(0 {d0}
+ {tc1} {d0} {tc1 + 1n} {d1}
+ {tc1 + trial} {d1} {tc1 + trial + 1n} {d2}
+ {tc1 + 2*trial} {d2} {tc1 + 2*trial + 1n} {d3}
+ {tc1 + 3*trial} {d3} {tc1 + 3*trial + 1n} {d4}
+ {tc1 + 4*trial} {d4} {tc1 + 4*trial + 1n} {d5}
+ {tc1 + 5*trial} {d5} {tc1 + 5*trial + 1n} {d6})
Bap apsrc 0 v = {vcm} + 0.5*v(diff)
Ban ansrc 0 v = {vcm} - 0.5*v(diff)
Rap apsrc ap {rsource}
Ran ansrc an {rsource}

XDUT ap an tp tn clk q vdd vss cal_cmp

* BUF_1 INPUT
XLOAD qload q vdd vss sg13g2_buf_1

.control
save v(q) v(vdd) i(Vsupply)
* The step is capped at 2 ns instead of the 0.5 ns that the print step implies, which
* costs a quarter. At 10 ns the first step into a clock edge ran away at ss_cold
* (doc/notes/sim-newton-runaway.md).
tran 0.5n 18.6u 0 2n

* DECISIONS
* q is read 300 ns after each rising edge, and again just before the falling edge, where
* the logic reads it in the middle of the hold period. The latch is cleared once the clock
* has been low for the firing delay.
meas tran vdd_level avg v(vdd) from=1.5u to=1.9u
meas tran isupply avg i(Vsupply) from=1.9u to=18.5u
let half = vdd_level / 2
let tstart = 2u
let period = 1 / 768k
let trial = 2 * period
compose expect values 0 1 0 1 0 1 0
let errors = 0
let edge = 0
while edge < 7
  let t_early = tstart + edge * trial + 300n
  let t_late = tstart + edge * trial + period / 2 - 10n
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

* TRIP POINT
* Bisection on the input difference, one short run per step. Each run makes two
* decisions at the step value and reads the second. Every run opens a new plot, so
* the search state is kept in variables. A failed read or a result at either end of
* the range leaves offset_mv unprinted.
let t_read = tstart + trial + 300n
let t_stop = t_read + 10n
set half = "$&half"
set t_read = "$&t_read"
set t_stop = "$&t_stop"
set low = -8m
set high = 8m
set valid = 1
alterparam search = 1
repeat 10
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam step = $middle
  reset
  tran 0.5n $t_stop 0 2n
  let q_trial = -1
  meas tran q_trial find v(q) at=$t_read
  if q_trial < 0
    set valid = 0
  end
  if q_trial gt $half
    set high = $middle
  else
    set low = $middle
  end
end
let offset_mv = ($low + $high) / 2 * 1e3
if abs(offset_mv) > 7.9
  set valid = 0
end
if $valid > 0
  echo "offset_mv = $&offset_mv"
end
rusage everything
.endc

.end
