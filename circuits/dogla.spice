.subckt dogla pwm_in clk rst_n vref mid out cal_done cal_limit vdd pvdd vss

* INPUT REPLICA
* The input reaches the replica only while the loop runs, so x and xb stay quiet
* through the search. pwm_in takes the upper input of the gate's stack.
Xpwmgate pwm_gated pwm_in en vdd vss sg13g2_and2_1
Xlsin pwm_gated pwm_hv pwm_hvb vdd pvdd vss lvl_shift
Xrep pwm_hv x xb pvdd vss in_replica

* LOOP FILTER
Xfilter x xb mid out clk rst_n vref q en en_hv cal_done cal_limit vdd pvdd vss loop_filter

* POWER STAGE
Xpower q en_hv out vdd pvdd vss power_stage

.ends dogla
