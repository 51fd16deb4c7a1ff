ota_int of the second integrator: differential and common-mode loop phase margin

.param run=0

* SUPPLIES AND REFERENCES
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Vcmsrc cmsrc 0 {0.55*vdd}
Vcmac cmsrcac 0 dc {0.55*vdd} ac 1
Rcm1 cmsrc vcm1 1k
Rcm3 cmsrcac vcm3 1k
Rvg1 cmsrc virtual 1k
Iib1 vdd ib1 5u
Iib3 vdd ib3 5u

* FIRST INTEGRATOR OUTPUTS, HELD AT THE COMMON MODE
Rdrivep cmsrc drivep 1k
Rdriven cmsrc driven 1k

* LOOP UNDER TEST (integ2 rebuilt from its leaf cells, injection at the OTA gates)
XR2P1 drivep sp1 0 rppd w=2u l=2461u
XR2N1 driven sn1 0 rppd w=2u l=2461u
Vinjp gp1 sp1 dc 0 ac {1-run}
Vinjn gn1 sn1 dc 0 ac {1-run} 180
Iinjp 0 sp1 dc 0 ac {run}
Iinjn 0 sn1 dc 0 ac {run} 180
XOTA1 gp1 gn1 outp1 outn1 vcm1 ib1 vdd 0 ota_int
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

* COMMON-MODE LOOP (integ2 itself, vcm stepped by the AC source)
XINT3 drivep driven outp3 outn3 vcm3 ib3 0 0 0 0 0 vdd vdd 0 integ2
CLP3 outp3 0 50f
CLN3 outn3 0 50f

.include "$ROOT/circuits/integ2.spice"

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
* because vcm enters the sense pair opposite the fed-back output common mode.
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
if pm_found = 1
  echo "pm_deg = $&pm_deg"
end
if cm_found = 1
  echo "cm_pm_deg = $&cm_pm_deg"
end
rusage everything
.endc
.end
