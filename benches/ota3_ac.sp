ota_lp of the summing low-pass: loop gain, transconductance, stage gain K2, pole tau3 and differential and common-mode loop phase margin

.param run=0

* SUPPLIES AND REFERENCES
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Vhigh high 0 {pvdd}
Vmid mid 0 {pvdd/2}
Vcmsrc cmsrc 0 {0.55*vdd}
Vcmac cmsrcac 0 dc {0.55*vdd} ac 1
Rcm1 cmsrc vcm1 1k
Rcm3 cmsrcac vcm3 1k

* BIAS
* The stage's own reference, because its current sets gm and so K2 (3.4 uA at ss_cold, 7.6 uA at ff_hot).
Xbias vdd 0 ib1 ib2 ib3 ib4 bias

* INPUTS AT THEIR 50 % DUTY MEAN
* x, xb and out sit at pvdd/2, so each summing node carries the same load and level as in the running loop.
Vxb xbar 0 {pvdd/2}
Vxdc xdc 0 {pvdd/2}
Vx2 x2 0 dc {pvdd/2} ac 0.5
Vout2 out2 0 dc {pvdd/2} ac 0.5 180

* LOOP UNDER TEST (lpf rebuilt from its leaf cells, injection at the OTA gates)
Xsum1 xdc xbar mid xdc high sp1 sn1 0 0 0 0 vdd 0 sum_net
Vinjp gp1 sp1 dc 0 ac {1-run}
Vinjn gn1 sn1 dc 0 ac {1-run} 180
Iinjp 0 sp1 dc 0 ac {run}
Iinjn 0 sn1 dc 0 ac {run} 180
XOTA1 gp1 gn1 outp1 outn1 vcm1 ib1 vdd 0 ota_lp
XRFN1 outn1 sp1 0 rppd w=2u l=2461u
XRFP1 outp1 sn1 0 rppd w=2u l=2461u
XCAPN1 outn1 sp1 0 0 0 0 vdd vdd 0 cap_trim
XCAPP1 outp1 sn1 0 0 0 0 vdd vdd 0 cap_trim
XRIN1 rstn1 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
XRIP1 rstn1 0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XRNN1 outn1 0 sp1 0 sg13_lv_nmos w=2u l=0.2u ng=1
XRPN1 outn1 rstn1 sp1 vdd sg13_lv_pmos w=4u l=0.2u ng=1
XRNP1 outp1 0 sn1 0 sg13_lv_nmos w=2u l=0.2u ng=1
XRPP1 outp1 rstn1 sn1 vdd sg13_lv_pmos w=4u l=0.2u ng=1
Cwp1 outp1 0 5f
Cwn1 outn1 0 5f
CLP1 outp1 0 50f
CLN1 outn1 0 50f

* STAGE RESPONSE (lpf itself at the middle code, x and out driven in antiphase)
Xsum2 x2 xbar mid out2 high sp2 sn2 0 0 0 0 vdd 0 sum_net
XLPF2 sp2 sn2 outp2 outn2 vcm1 ib2 0 0 0 0 0 vdd vdd 0 lpf
CLP2 outp2 0 50f
CLN2 outn2 0 50f

* COMMON-MODE LOOP (lpf itself, vcm stepped by the AC source)
Xsum3 xdc xbar mid xdc high sp3 sn3 0 0 0 0 vdd 0 sum_net
XLPF3 sp3 sn3 outp3 outn3 vcm3 ib3 0 0 0 0 0 vdd vdd 0 lpf
CLP3 outp3 0 50f
CLN3 outn3 0 50f

* TRANSCONDUCTANCE (outputs held at vcm, R3f keeps the summing nodes at their level)
Xsum4 xdc xbar mid xdc high sp4 sn4 0 0 0 0 vdd 0 sum_net
Vgmp gp4 sp4 dc 0 ac 0.5
Vgmn gn4 sn4 dc 0 ac 0.5 180
XOTA4 gp4 gn4 outp4 outn4 vcm1 ib4 vdd 0 ota_lp
Vholdp outp4 hold 0
Vholdn outn4 hold 0
Vhold hold 0 {0.55*vdd}
XRFN4 hold sp4 0 rppd w=2u l=2461u
XRFP4 hold sn4 0 rppd w=2u l=2461u

.include "$ROOT/circuits/lpf.spice"

.control
* DIFFERENTIAL LOOP, TIAN DOUBLE INJECTION
ac dec 40 1 1g
let vg = v(gp1) - v(gn1)
let vf = v(sp1) - v(sn1)
alterparam run=1
reset
ac dec 40 1 1g
let ig = -(i(vinjp) - i(vinjn))
let if = 2 - ig
let tv = -ac1.vf/ac1.vg
let ti = if/ig
let loop = (tv*ti - 1)/(tv + ti + 2)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)

* DC FIGURES
* The first point (1 Hz) lies decades below the pole, and C3 is open there.
let loop_gain_db = loopdb[0]
let stage = (ac1.v(outp2) - ac1.v(outn2))/(ac1.v(x2) - ac1.v(out2))
let k2_real = real(stage)
let k2 = k2_real[0]
let gm_out = ac1.i(vholdp) - ac1.i(vholdn)
let gm_mag = mag(gm_out)
let gm_ms = 1e3*gm_mag[0]

* POLE OF THE STAGE
* For one real pole, sqrt(1/|H/K2|^2 - 1)/w is tau at every frequency. It is read from the
* magnitude where it passes -3 dB, because the phase also carries the lag of the C3 feed-through
* (about C3/gm), which would read 0.5 % long at tt.
let unit = stage/k2
let unitmag = mag(unit)
let taus = sqrt(1/(unitmag*unitmag) - 1)/(2*pi*real(ac1.frequency))
let tau_found = 0
let tau3_us = 0
let corner = 1/sqrt(2)
let k = 0
let last = length(unitmag) - 2
while k <= last
  if unitmag[k] >= corner and unitmag[k+1] < corner
    let frac = (unitmag[k] - corner)/(unitmag[k] - unitmag[k+1])
    let tau3_us = 1e6*(taus[k] + frac*(taus[k+1] - taus[k]))
    let tau_found = 1
    break
  end
  let k = k + 1
end

* PHASE AT THE FIRST FALLING UNITY CROSSING
* Where the input network blocks DC feedback, the loop gain also crosses unity on its way up at low frequency.
let crossdb = loopdb
let crossph = loopph
let found = 0
let margin = 0
let k = 0
let last = length(crossdb) - 2
while k <= last
  if crossdb[k] >= 0 and crossdb[k+1] < 0
    let frac = crossdb[k]/(crossdb[k] - crossdb[k+1])
    let phase = crossph[k] + frac*(crossph[k+1] - crossph[k])
    let margin = 180 + phase - 360*floor((phase + 180)/360)
    let found = 1
    break
  end
  let k = k + 1
end
let pm_deg = margin
let pm_found = found

* COMMON-MODE LOOP
* The common-mode loop gain follows from the closed-loop response to vcm, L = T/(1 - T),
* because vcm enters the sense pairs opposite the fed-back output common mode.
let cmout = (v(outp3) + v(outn3))/2
let cmclosed = cmout/v(vcm3)
let cmloop = cmclosed/(1 - cmclosed)
let cmdb = db(cmloop)
let cmph = 180/pi*cph(cmloop)

* PHASE AT THE FIRST FALLING UNITY CROSSING
let crossdb = cmdb
let crossph = cmph
let found = 0
let margin = 0
let k = 0
let last = length(crossdb) - 2
while k <= last
  if crossdb[k] >= 0 and crossdb[k+1] < 0
    let frac = crossdb[k]/(crossdb[k] - crossdb[k+1])
    let phase = crossph[k] + frac*(crossph[k+1] - crossph[k])
    let margin = 180 + phase - 360*floor((phase + 180)/360)
    let found = 1
    break
  end
  let k = k + 1
end
let cm_pm_deg = margin
let cm_found = found

* FIGURES
* R3f and the summing resistors are the same rppd (2u by 2461u), so R3f/R is 1 and k2 is the gain itself.
echo "loop_gain_db = $&loop_gain_db"
echo "gm_ms = $&gm_ms"
echo "k2 = $&k2"
if tau_found = 1
  echo "tau3_us = $&tau3_us"
end
if pm_found = 1
  echo "pm_deg = $&pm_deg"
end
if cm_found = 1
  echo "cm_pm_deg = $&cm_pm_deg"
end
rusage everything
.endc
.end
