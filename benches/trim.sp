cap_trim capacitance at codes 0, 16 and 31

* SUPPLY
Vsupply supply 0 {vdd}
Rsupply supply vdd 1

* BOTTOM PLATES AT THE SUMMING-NODE LEVEL
Vbot0 bot0 0 0.87
Vbot16 bot16 0 0.87
Vbot31 bot31 0 0.87

* TOP PLATES DRIVEN AT THE OUTPUT COMMON MODE
Vtop0 top0 0 dc {0.55*vdd} ac 1
Vtop16 top16 0 dc {0.55*vdd} ac 1
Vtop31 top31 0 dc {0.55*vdd} ac 1

XC0 top0 bot0 0 0 0 0 0 vdd 0 cap_trim
XC16 top16 bot16 0 0 0 0 vdd vdd 0 cap_trim
XC31 top31 bot31 vdd vdd vdd vdd vdd vdd 0 cap_trim

.control
ac lin 1 100k 100k
let c0 = imag(i(vbot0))/(2*pi*100e3)
let c16 = imag(i(vbot16))/(2*pi*100e3)
let c31 = imag(i(vbot31))/(2*pi*100e3)
let c0_pf = c0*1e12
let c16_pf = c16*1e12
let c31_pf = c31*1e12
let lsb_ff = (c31 - c0)/31*1e15
echo "c0_pf = $&c0_pf"
echo "c16_pf = $&c16_pf"
echo "c31_pf = $&c31_pf"
echo "lsb_ff = $&lsb_ff"
rusage everything
.endc
.end
