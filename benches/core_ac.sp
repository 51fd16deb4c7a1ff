int1_core: open-loop gain of its OTA with the trim banks at mid code and the running loads

* SUPPLIES AND REFERENCES
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Vhigh high 0 {pvdd}
Vmid mid 0 {pvdd/2}
Vcmsrc cmsrc 0 {0.55*vdd}
Rcm cmsrc vcm 1k
Rvg cmsrc virtual 1k
Iib vdd ib 5u

* CODE 16 AND RESET OFF
Vb4 b4 0 {vdd}
Vb3 b3 0 0
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 0
Vrst rst 0 0

* SUMMING NETWORK A WHILE RUNNING
* One instant of the loop with x and out high and xb low, so both nodes carry the same sum.
XRxp high sp 0 rppd w=2u l=2461u
XRxbp 0 sp 0 rppd w=2u l=2461u
XRmp mid sp 0 rppd w=2u l=2461u
XRcmp sp 0 0 rppd w=2u l=873u
XRon high sn 0 rppd w=2u l=2461u
XRxbn 0 sn 0 rppd w=2u l=2461u
XRhu1 high hu 0 rppd w=2u l=2461u
XRhu2 hu sn 0 rppd w=2u l=2461u
XRhl1 sn hl 0 rppd w=2u l=2461u
XRhl2 hl 0 0 rppd w=2u l=2461u
XRcmn sn 0 0 rppd w=2u l=873u

* SECOND-INTEGRATOR INPUT RESISTORS
XR2P outp virtual 0 rppd w=2u l=2461u
XR2N outn virtual 0 rppd w=2u l=2461u

* CORE UNDER TEST
XDUT sp sn outp outn vcm ib rst b0 b1 b2 b3 b4 vdd 0 int1_core

* DC BIAS THROUGH AN INDUCTIVE BREAK
* The break feeds back only the differential output, around the summing-node level of
* an unloaded copy of the sp network, and is open at the 10 Hz where the gain is read.
XRE1 high level 0 rppd w=2u l=2461u
XRE2 0 level 0 rppd w=2u l=2461u
XRE3 mid level 0 rppd w=2u l=2461u
XRE4 level 0 0 rppd w=2u l=873u
Bshiftp shiftp 0 v=v(level)-(v(outp)-v(outn))/2
Bshiftn shiftn 0 v=v(level)+(v(outp)-v(outn))/2
Lbreakp shiftp sp 1e10
Lbreakn shiftn sn 1e10
Iinjp 0 sp dc 0 ac 1n
Iinjn 0 sn dc 0 ac 1n 180

.control
ac lin 1 10 10
let gain = (v(outp) - v(outn))/(v(sp) - v(sn))
let gain_db = db(gain)
echo "gain_db = $&gain_db"
rusage everything
.endc
.end
