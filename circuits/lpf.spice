.subckt lpf sp sn outp outn vcm ib rst b0 b1 b2 b3 b4 vdd vss

* AMPLIFIER
XOTA sp sn outp outn vcm ib vdd vss ota_lp

* FEEDBACK
XRFN outn sp vss rppd w=2u l=2461u ; R3f 318k, precision width, equal to the summing resistors
XRFP outp sn vss rppd w=2u l=2461u ; matched to XRFN
XCAPN outn sp b0 b1 b2 b3 b4 vdd vss cap_trim
XCAPP outp sn b0 b1 b2 b3 b4 vdd vss cap_trim
Cwp outp vss 5f ; estimated wire load
Cwn outn vss 5f ; estimated wire load

* RESET
XRIN rstn rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum inverter, reset is slow
XRIP rstn rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; minimum inverter, reset is slow
XRNN outn rst sp vss sg13_lv_nmos w=2u l=0.2u ng=1 ; 1k to 10k with XRPN over corners, so 10 pF clears in 0.1 us; L 0.2u cuts hot leakage
XRPN outn rstn sp vdd sg13_lv_pmos w=4u l=0.2u ng=1 ; PMOS half for the 0.6 to 0.95 V nodes
XRNP outp rst sn vss sg13_lv_nmos w=2u l=0.2u ng=1 ; matched to XRNN
XRPP outp rstn sn vdd sg13_lv_pmos w=4u l=0.2u ng=1 ; matched to XRPN
.ends
