.subckt power_stage q en_hv out vdd pvdd vss

* DRIVER PATH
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

.ends power_stage
