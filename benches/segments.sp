Dogla summing resistor step response, one device against series segments
.include "$ROOT/circuits/sum_net.spice"

* SUPPLIES
Vvdd vdd 0 {vdd}
Vpvdd pvdd 0 {pvdd}

* DRIVE
* The units hang on x of an input level shifter and in_replica, as the summing networks do,
* five of them against the four on xb in the loop.
Vpwm pwm_src 0 pulse(0 {vdd} 20n 1n 1n 1u 2u)
Rpwm pwm_src pwm 1k
Xshift pwm cmd cmdb vdd pvdd 0 lvl_shift
Xreplica cmd x xb pvdd 0 in_replica
Cxb xb 0 1p   ; about the ends of the four units on xb

* UNITS
* The same 2u by 2461u rppd as one device, as drawn in sum_net, and as 4, 8 and 16 equal segments.
XRone x end_one 0 rppd w=2u l=2461u
Xdrawn x end_drawn 0 sum_resistor
Xseg4 x end_4 0 segments4
Xseg8 x end_8 0 segments8
Xseg16 x end_16 0 segments16

* SUMMING NODES
* A 60 pF MIM capacitor stands in for each virtual ground. It rises by under 50 mV, 1.7 % of
* the step, until the settled current is read at 300 ns.
Vione end_one sum_one 0
Vidrawn end_drawn sum_drawn 0
Vi4 end_4 sum_4 0
Vi8 end_8 sum_8 0
Vi16 end_16 sum_16 0
XCone sum_one 0 cap_cmim w=200u l=200u
XCdrawn sum_drawn 0 cap_cmim w=200u l=200u
XC4 sum_4 0 cap_cmim w=200u l=200u
XC8 sum_8 0 cap_cmim w=200u l=200u
XC16 sum_16 0 cap_cmim w=200u l=200u

.subckt segments4 a b bulk
XR1 a n1 bulk rppd w=2u l=615.25u
XR2 n1 n2 bulk rppd w=2u l=615.25u
XR3 n2 n3 bulk rppd w=2u l=615.25u
XR4 n3 b bulk rppd w=2u l=615.25u
.ends segments4

.subckt segments8 a b bulk
XR1 a n1 bulk rppd w=2u l=307.625u
XR2 n1 n2 bulk rppd w=2u l=307.625u
XR3 n2 n3 bulk rppd w=2u l=307.625u
XR4 n3 n4 bulk rppd w=2u l=307.625u
XR5 n4 n5 bulk rppd w=2u l=307.625u
XR6 n5 n6 bulk rppd w=2u l=307.625u
XR7 n6 n7 bulk rppd w=2u l=307.625u
XR8 n7 b bulk rppd w=2u l=307.625u
.ends segments8

.subckt segments16 a b bulk
XR1 a n1 bulk rppd w=2u l=153.8125u
XR2 n1 n2 bulk rppd w=2u l=153.8125u
XR3 n2 n3 bulk rppd w=2u l=153.8125u
XR4 n3 n4 bulk rppd w=2u l=153.8125u
XR5 n4 n5 bulk rppd w=2u l=153.8125u
XR6 n5 n6 bulk rppd w=2u l=153.8125u
XR7 n6 n7 bulk rppd w=2u l=153.8125u
XR8 n7 n8 bulk rppd w=2u l=153.8125u
XR9 n8 n9 bulk rppd w=2u l=153.8125u
XR10 n9 n10 bulk rppd w=2u l=153.8125u
XR11 n10 n11 bulk rppd w=2u l=153.8125u
XR12 n11 n12 bulk rppd w=2u l=153.8125u
XR13 n12 n13 bulk rppd w=2u l=153.8125u
XR14 n13 n14 bulk rppd w=2u l=153.8125u
XR15 n14 n15 bulk rppd w=2u l=153.8125u
XR16 n15 b bulk rppd w=2u l=153.8125u
.ends segments16

.tran 0.05n 400n 0 0.2n

.control
run
wrdata segments.txt v(x) i(vione) i(vidrawn) i(vi4) i(vi8) i(vi16)
rusage everything
.endc
.end
