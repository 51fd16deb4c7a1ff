ota_int inside int1_core: open-loop gain, input offset, differential and common-mode loop phase margin

.param run=0

* SUPPLIES AND REFERENCES
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Vhigh high 0 {pvdd}
Vmid mid 0 {pvdd/2}
Vcmsrc cmsrc 0 {0.55*vdd}
Vcmac cmsrcac 0 dc {0.55*vdd} ac 1
Rcm1 cmsrc vcm1 1k
Rcm2 cmsrc vcm2 1k
Rcm3 cmsrcac vcm3 1k
Rvg1 cmsrc virtual 1k
Iib1 vdd ib1 5u
Iib2 vdd ib2 5u
Iib3 vdd ib3 5u

* LOOP UNDER TEST
* The core is one cell, so the loop cannot be cut at the OTA gates. Differential current
* is injected once at the inputs and once at the outputs, which gives the two-port of
* the core with its loads. The return ratio of the amplifier follows from it, taking the
* reverse transfer as passive (the feedback capacitors), so their forward part is removed.
XRA1 high sp1 0 rppd w=2u l=2461u
XRA2 0 sp1 0 rppd w=2u l=2461u
XRA3 mid sp1 0 rppd w=2u l=2461u
XRA4 sp1 0 0 rppd w=2u l=874u
XRB1 mid sn1 0 rppd w=2u l=2461u
XRB2 0 sn1 0 rppd w=2u l=2461u
XRB3 high sn1 0 rppd w=2u l=2461u
XRB4 sn1 0 0 rppd w=2u l=874u
Iinjp 0 sp1 dc 0 ac {1-run}
Iinjn 0 sn1 dc 0 ac {1-run} 180
Ioutp 0 outp1 dc 0 ac {run}
Ioutn 0 outn1 dc 0 ac {run} 180
XCORE1 sp1 sn1 outp1 outn1 vcm1 ib1 0 0 0 0 0 vdd vdd 0 int1_core
XRLP1 outp1 virtual 0 rppd w=2u l=2461u
XRLN1 outn1 virtual 0 rppd w=2u l=2461u
CLP1 outp1 0 20f
CLN1 outn1 0 20f

* CORE FOR THE GAIN AND THE OFFSET
* The inductive break feeds back only the differential output, so the input common mode
* stays at the summing-node level. The input then carries the offset, and the output
* only the offset over the gain.
XRC1 high sp2 0 rppd w=2u l=2461u
XRC2 0 sp2 0 rppd w=2u l=2461u
XRC3 mid sp2 0 rppd w=2u l=2461u
XRC4 sp2 0 0 rppd w=2u l=874u
XRD1 mid sn2 0 rppd w=2u l=2461u
XRD2 0 sn2 0 rppd w=2u l=2461u
XRD3 high sn2 0 rppd w=2u l=2461u
XRD4 sn2 0 0 rppd w=2u l=874u
XRE1 high level 0 rppd w=2u l=2461u
XRE2 0 level 0 rppd w=2u l=2461u
XRE3 mid level 0 rppd w=2u l=2461u
XRE4 level 0 0 rppd w=2u l=874u
Bshiftp shiftp 0 v=v(level)-(v(outp2)-v(outn2))/2
Bshiftn shiftn 0 v=v(level)+(v(outp2)-v(outn2))/2
Lbreakp shiftp sp2 1e10
Lbreakn shiftn sn2 1e10
Idrivep 0 sp2 dc 0 ac 1n
Idriven 0 sn2 dc 0 ac 1n 180
XCORE2 sp2 sn2 outp2 outn2 vcm2 ib2 0 0 0 0 0 vdd vdd 0 int1_core
XRLP2 outp2 virtual 0 rppd w=2u l=2461u
XRLN2 outn2 virtual 0 rppd w=2u l=2461u
CLP2 outp2 0 20f
CLN2 outn2 0 20f

* COMMON-MODE LOOP (integ1 itself, vcm stepped by the AC source)
XRF1 high sp3 0 rppd w=2u l=2461u
XRF2 0 sp3 0 rppd w=2u l=2461u
XRF3 mid sp3 0 rppd w=2u l=2461u
XRF4 sp3 0 0 rppd w=2u l=874u
XRG1 mid sn3 0 rppd w=2u l=2461u
XRG2 0 sn3 0 rppd w=2u l=2461u
XRG3 high sn3 0 rppd w=2u l=2461u
XRG4 sn3 0 0 rppd w=2u l=874u
XINT3 sp3 sn3 outp3 outn3 vcm3 ib3 0 0 0 0 0 vdd vdd 0 integ1
XRLP3 outp3 virtual 0 rppd w=2u l=2461u
XRLN3 outn3 virtual 0 rppd w=2u l=2461u
CLP3 outp3 0 20f
CLN3 outn3 0 20f

.include "$ROOT/circuits/integ1.spice"

.control
* OFFSET
op
let offset_mv = 1000*(v(sp2) - v(sn2))
echo "offset_mv = $&offset_mv"

* DIFFERENTIAL LOOP FROM TWO INJECTIONS
ac dec 40 1 1g
let ina = v(sp1) - v(sn1)
let outa = v(outp1) - v(outn1)
let gain = (v(outp2) - v(outn2))/(v(sp2) - v(sn2))
alterparam run=1
reset
ac dec 40 1 1g
let inb = v(sp1) - v(sn1)
let outb = v(outp1) - v(outn1)
let loop = inb*(inb - ac1.outa)/(ac1.ina*outb - inb*inb)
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

* OPEN-LOOP GAIN
let gaindb = db(ac1.gain)
* Point 40 of the sweep is exactly 10 Hz, where the break is open and the gain is flat.
let gain_db = gaindb[40]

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
let tenhz = abs(frequency[40] - 10)
if tenhz < 0.01
  echo "gain_db = $&gain_db"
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
