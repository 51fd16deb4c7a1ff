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
Xlsq q drv drvb vdd pvdd vss lvl_shift
Xdrv drv en_hv gp gn pvdd vss gate_drv
Xbridge gp gn out pvdd vss hbridge

* OUTPUT PAD
* The kit's bondpad model has no elements, so the capacitance of the pad plate
* is put in as a MIM capacitor of about the same value.
Xesdhi1 pvdd out vss diodevdd_4kv   ; primary clamp to pvdd, carries the coil current beside the PMOS body diode
Xesdhi2 pvdd out vss diodevdd_4kv   ; second unit halves the drop at 60 mA
Xesdlo1 pvdd out vss diodevss_4kv   ; primary clamp to vss, beside the NMOS body diode
Xesdlo2 pvdd out vss diodevss_4kv   ; second unit
XCpad out vss cap_cmim w=8.2u l=8.2u   ; 100 fF pad plate and bond wire to substrate

.ends dogla
