.subckt dogla pwm_in clk rst_n vref mid out cal_done vdd pvdd vss

* INPUT REPLICA
Xlsin pwm_in pwm_hv pwm_hvb vdd pvdd vss lvl_shift
Xrep pwm_hv x xb pvdd vss in_replica

* LOOP FILTER
Xfilter x xb mid out clk rst_n vref q en_hv cal_done vdd pvdd vss loop_filter

* POWER STAGE
Xlsq q drv drvb vdd pvdd vss lvl_shift
Xdrv drv en_hv gp gn pvdd vss gate_drv
Xbridge gp gn out pvdd vss hbridge

.ends dogla
