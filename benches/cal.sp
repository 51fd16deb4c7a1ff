Dogla start-up search and the three filter time constants
.include "$ROOT/circuits/integ1.spice"
.include "$ROOT/circuits/integ2.spice"
.include "$ROOT/circuits/lpf.spice"
.include "$ROOT/circuits/loop_filter.spice"

* SUPPLIES
Vvdd vdd_src 0 pwl(0 0 2u {vdd})
Rvdd vdd_src vdd 1
Cvdd vdd 0 100n
Vpvdd pvdd_src 0 pwl(0 0 2u {pvdd})
Rpvdd pvdd_src pvdd 50m
Cpvdd pvdd 0 1u

* SUMMING-NETWORK SOURCES
* x, xb and out rest at pvdd/2, the mean they have at zero input. After the search
* mid is stepped up and then down by 40 mV, a known differential error that drives
* all three stages at once.
Vhalf half_src 0 pwl(0 0 2u {pvdd/2})
Rx half_src x 100
Rxb half_src xb 100
Rout half_src out 100
Vmid mid_src half_src pwl(0 0 32u 0 32.01u 0.04 36u 0.04 36.01u -0.04 40u -0.04 40.01u 0)
Rmid mid_src mid 0.1

* INPUTS
Vclk clk_src 0 pulse(0 {vdd} 0.2u 1n 1n 650.04n 1.302083u)
Rclk clk_src clk 1k
Vrst rst_src 0 pwl(0 0 3u 0 3.001u {vdd})
Rrst rst_src rst_n 1k
Vref vref_src 0 pwl(0 0 2u 0.6)
Rref vref_src vref 1k

Xdut x xb mid out clk rst_n vref q en_hv cal_done vdd pvdd 0 loop_filter
Xload q drv drvb vdd pvdd 0 lvl_shift
Cen en_hv 0 20f
Ccal cal_done 0 10f

.save v(x) v(out) v(mid) v(half_src) v(vref) v(cal_done) v(xdut.drive)
+ v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.v3p) v(xdut.v3n)
+ v(xdut.spa) v(xdut.sna) v(xdut.c4) v(xdut.c3) v(xdut.c2) v(xdut.c1) v(xdut.c0)
.tran 20n 52u 0 100n

.control
run
wrdata cal.txt v(x) v(out) v(mid) v(half_src) v(vref) v(cal_done) v(xdut.drive) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.v3p) v(xdut.v3n) v(xdut.spa) v(xdut.sna) v(xdut.c4) v(xdut.c3) v(xdut.c2) v(xdut.c1) v(xdut.c0)
.endc
.end
