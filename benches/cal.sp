Dogla start-up search and the three filter time constants, after the search and at a fixed code
.include "$ROOT/circuits/integ1.spice"
.include "$ROOT/circuits/integ2.spice"
.include "$ROOT/circuits/lpf.spice"
.include "$ROOT/circuits/loop_filter.spice"

* SOLVER
.include "$ROOT/benches/search_solver.inc"

* SUPPLIES
Vvdd vdd_src 0 pwl(0 0 2u {vdd})
Rvdd vdd_src vdd 1
Cvdd vdd 0 100n
Vpvdd pvdd_src 0 pwl(0 0 2u {pvdd})
Rpvdd pvdd_src pvdd 50m
Cpvdd pvdd 0 1u

* SUMMING-NETWORK SOURCES
* x, xb and out rest at pvdd/2, the mean they have at zero input. Once the search has
* handed over and the summing nodes have settled to their running level, x and out carry
* a differential error of two tones, 40 mV at 50 kHz and 40 mV at 100 kHz, half on each.
* It drives all three stages of both filters at once.
Vhalf half_src 0 pwl(0 0 2u {pvdd/2})
Vxlow xlow half_src sin(0 0.02 50k 22u)
Vxhigh xhigh xlow sin(0 0.02 100k 22u)
Voutlow outlow half_src sin(0 -0.02 50k 22u)
Vouthigh outhigh outlow sin(0 -0.02 100k 22u)
Rx xhigh x 100
Rxb half_src xb 100
Rout outhigh out 100
Rmid half_src mid 0.1

* INPUTS
Vclk clk_src 0 pulse(0 {vdd} 0.2u 1n 1n 650.04n 1.302083u)
Rclk clk_src clk 1k
Vrst rst_src 0 pwl(0 0 3u 0 3.001u {vdd})
Rrst rst_src rst_n 1k
Vref vref_src 0 pwl(0 0 2u 0.6)
Rref vref_src vref 1k

* FILTER UNDER TEST, WITH THE SEARCH
Xdut x xb mid out clk rst_n vref q en en_hv cal_done cal_limit vdd pvdd 0 loop_filter
Xload q drv drvb vdd pvdd 0 lvl_shift
Cen en_hv 0 20f
Cenlv en 0 5f
Ccal cal_done 0 10f
Climit cal_limit 0 10f

* SECOND FILTER AT THE MIDDLE CODE
* The same stages with the code held at 10000 and the loop enabled, released from reset
* together with the first. Its sum_net A takes mid through 10 ohm, so that the drop gives
* the current of the one input resistor and with it the T-switch resistance.
Vfrst frst_src 0 pwl(0 {vdd} 19.7u {vdd} 19.701u 0)
Rfrst frst_src frst 1k
Rfmid mid fmid 10
Xfbias vdd 0 fib1 fib2 fib3 fib4 bias
XfRvt vdd fvcm 0 rppd w=2u l=2000u
XfRvb fvcm 0 0 rppd w=2u l=2444u
XfCvcm fvcm 0 cap_cmim w=30u l=30u
Xfsuma x xb fmid out pvdd fspa fsna 0 0 0 vref vdd 0 sum_net
Xfsumb x xb mid out pvdd fspb fsnb 0 0 0 0 vdd 0 sum_net
Xfint1 fspa fsna fv1p fv1n fvcm fib1 frst 0 0 0 0 vdd vdd 0 integ1
Xfint2 fv1p fv1n fv2p fv2n fvcm fib2 frst 0 0 0 0 vdd vdd 0 integ2
Xflpf fspb fsnb fv3p fv3n fvcm fib3 frst 0 0 0 0 vdd vdd 0 lpf
* No comparators load the second filter. Their input capacitance does not move a time
* constant, and leaving them out keeps its outputs quiet.
Cfw1p fv1p 0 10f   ; estimated wire load, as in loop_filter
Cfw1n fv1n 0 10f

.save v(x) v(out) v(mid) v(half_src) v(vref) v(cal_done) v(xdut.drive)
+ v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.v3p) v(xdut.v3n)
+ v(xdut.spa) v(xdut.sna) v(xdut.c4) v(xdut.c3) v(xdut.c2) v(xdut.c1) v(xdut.c0)
+ v(xdut.xsuma.fcp1) v(xdut.xsuma.fcn1) v(fmid) v(xfsuma.fmp) v(fspa)
+ v(fv1p) v(fv1n) v(fv2p) v(fv2n) v(fv3p) v(fv3n) v(cal_limit)
* The step is capped at 10 ns for the decisions of the search (doc/notes/sim-newton-runaway.md).
.tran 20n 43u 0 10n

.control
run
rusage everything
rusage totiter
wrdata cal.txt v(x) v(out) v(mid) v(half_src) v(vref) v(cal_done) v(xdut.drive) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.v3p) v(xdut.v3n) v(xdut.spa) v(xdut.sna) v(xdut.c4) v(xdut.c3) v(xdut.c2) v(xdut.c1) v(xdut.c0) v(xdut.xsuma.fcp1) v(xdut.xsuma.fcn1) v(fmid) v(xfsuma.fmp) v(fspa) v(fv1p) v(fv1n) v(fv2p) v(fv2n) v(fv3p) v(fv3n) v(cal_limit)
.endc
.end
