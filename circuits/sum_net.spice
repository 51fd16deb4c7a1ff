.subckt sum_net x xb mid out pvdd sp sn cal drive runb vref vdd vss

* SP INPUTS
XRxp  x   fxp   vss sum_resistor   ; R 318k unit, eight rppd runs at the kit's precision width of 2u
XRxbp xb  fxbp  vss sum_resistor   ; unit R
XRmp  mid fmp   vss sum_resistor   ; unit R

* SN INPUTS
XRon  out fon   vss sum_resistor   ; unit R
XRxbn xb  fxbn  vss sum_resistor   ; unit R
XRhu1 pvdd hu   vss sum_resistor   ; two units in series make the 2R to pvdd
XRhu2 hu  fhn   vss sum_resistor   ; unit R
XRhl1 fhn hl    vss sum_resistor   ; two units in series make the 2R to vss
XRhl2 hl  vss   vss sum_resistor   ; unit R

* T-SWITCH SHUNTS
* Each far node is held at vss by an hv NMOS whenever the loop is not running,
* also with vdd absent, because runb comes from the pvdd side of the enable shifter.
XSxp  fxp  runb vss vss sg13_hv_nmos w=1u l=0.6u   ; sinks at most pvdd/R, 11 uA, so minimum hv size is enough
XSxbp fxbp runb vss vss sg13_hv_nmos w=1u l=0.6u   ; as above
XSmp  fmp  runb vss vss sg13_hv_nmos w=1u l=0.6u   ; as above
XSon  fon  runb vss vss sg13_hv_nmos w=1u l=0.6u   ; as above
XSxbn fxbn runb vss vss sg13_hv_nmos w=1u l=0.6u   ; as above
XShn  fhn  runb vss vss sg13_hv_nmos w=1u l=0.6u   ; as above

* T-SWITCH SERIES DEVICES
* PMOS because the summing nodes sit at 0.75 to 0.95 V, where an lv NMOS has under 0.35 V of drive.
XPxp  fxp  cal sp vdd sg13_lv_pmos w=8u l=0.13u ng=4   ; about 0.5 kohm at tt, under 0.2 % of R
XPxbp fxbp cal sp vdd sg13_lv_pmos w=8u l=0.13u ng=4   ; same device in every path keeps the ratios
XPmp  fmp  cal sp vdd sg13_lv_pmos w=8u l=0.13u ng=4   ; as above
XPon  fon  cal sn vdd sg13_lv_pmos w=8u l=0.13u ng=4   ; as above
XPxbn fxbn cal sn vdd sg13_lv_pmos w=8u l=0.13u ng=4   ; as above
XPhn  fhn  cal sn vdd sg13_lv_pmos w=8u l=0.13u ng=4   ; as above

* COMMON-MODE RESISTORS
* Rcm = R/2.82 puts the summing nodes at 0.26*pvdd. During calibration its foot
* goes to vdd, which holds the nodes near their running level.
XRcmp sp  cmfoot vss rppd w=2u l=873u   ; 112.8k
XRcmn sn  cmfoot vss rppd w=2u l=873u   ; 112.8k
XPcm  cmfoot calb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2   ; wide, so its drop is small against Rcm, which both nodes share
XNcm  cmfoot calb vss vss sg13_lv_nmos w=2u l=0.13u ng=2   ; wide, so its drop is small against Rcm
XPcb  calb cal vdd vdd sg13_lv_pmos w=1u l=0.13u   ; minimum inverter
XNcb  calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u ; minimum inverter

* CALIBRATION CURRENT
* Rcal = R/2 per side, built from two unit branches, each with the series switch
* of a normal path, so the ramp sees the same R + Ron as the running loop. Outside
* the ramp one branch of each side crosses over, which stops the differential current
* but keeps the common-mode current and the load on vref unchanged.
XRcp1 vref fcp1 vss sum_resistor   ; unit R
XRcp2 vref fcp2 vss sum_resistor   ; unit R
XRcn1 vss  fcn1 vss sum_resistor   ; unit R
XRcn2 vss  fcn2 vss sum_resistor   ; unit R
XPcp1 fcp1 calb   sp vdd sg13_lv_pmos w=8u l=0.13u ng=4   ; the normal path's switch
XPcp2 fcp2 driveb sp vdd sg13_lv_pmos w=8u l=0.13u ng=4   ; as above
XPcn1 fcn1 driveb sn vdd sg13_lv_pmos w=8u l=0.13u ng=4   ; as above
XPcn2 fcn2 calb   sn vdd sg13_lv_pmos w=8u l=0.13u ng=4   ; as above
XPxp1 fcp2 calb  xcp vdd sg13_lv_pmos w=8u l=0.13u ng=4   ; crossover stack, on while cal and not drive
XPxp2 xcp  drive sn  vdd sg13_lv_pmos w=8u l=0.13u ng=4   ; as above
XPxn1 fcn1 calb  xcn vdd sg13_lv_pmos w=8u l=0.13u ng=4   ; as above
XPxn2 xcn  drive sp  vdd sg13_lv_pmos w=8u l=0.13u ng=4   ; as above
XPdb  driveb drive vdd vdd sg13_lv_pmos w=1u l=0.13u   ; minimum inverter
XNdb  driveb drive vss vss sg13_lv_nmos w=0.5u l=0.13u ; minimum inverter

* WIRE LOADS
Cwsp sp vss 20f   ; estimated wire load
Cwsn sn vss 20f   ; estimated wire load

.ends sum_net

* SEGMENTED UNIT
* The 318k unit is drawn as a serpentine of eight equal runs, and each run is one device
* here, so the 0.57 pF of the strip is spread along it. One device puts that capacitance at
* its two ends and shows no delay, while the strip delays its current by about 27 ns at
* ss_cold (doc/notes/sum_net-resistor-segments.md). Every unit of the network is this one,
* so the ratios between the paths stay as they were.
.subckt sum_resistor a b bulk
XR1 a  n1 bulk rppd w=2u l=307.625u   ; an eighth of the unit, eight runs come within 2 % of the delay of sixteen
XR2 n1 n2 bulk rppd w=2u l=307.625u   ; an eighth
XR3 n2 n3 bulk rppd w=2u l=307.625u   ; an eighth
XR4 n3 n4 bulk rppd w=2u l=307.625u   ; an eighth
XR5 n4 n5 bulk rppd w=2u l=307.625u   ; an eighth
XR6 n5 n6 bulk rppd w=2u l=307.625u   ; an eighth
XR7 n6 n7 bulk rppd w=2u l=307.625u   ; an eighth
XR8 n7 b  bulk rppd w=2u l=307.625u   ; an eighth
.ends sum_resistor
