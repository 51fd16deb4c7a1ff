.subckt integ2 inp inn outp outn vcm ib rst b0 b1 b2 b3 b4 vdd vss

* INPUT RESISTORS
XR2P inp sp vss rppd w=2u l=2461u ; R2 318k, precision width
XR2N inn sn vss rppd w=2u l=2461u ; matched to XR2P

* AMPLIFIER AND TRIMMED CAPACITORS
XOTA sp sn outp outn vcm ib vdd vss ota_int
XCAPN outn sp b0 b1 b2 b3 b4 vdd vss cap_trim
XCAPP outp sn b0 b1 b2 b3 b4 vdd vss cap_trim
* Four bank units more than integrator 1 on each side. OTA1's finite bandwidth on its
* noise gain of 5.8 makes tau1 run 5 to 7 % above R*C, and the shared code trims tau1.
* With three, the cal bench's tones put tau2 1.4 to 2.1 % below tau1 at code 16, about a unit.
XCEN0 outn sp cap_cmim w=10.6u l=10.6u ; bank unit, 4 units are 7.0 % of the 57 at the middle code
XCEN1 outn sp cap_cmim w=10.6u l=10.6u ; bank unit, as above
XCEN2 outn sp cap_cmim w=10.6u l=10.6u ; bank unit, as above
XCEN3 outn sp cap_cmim w=10.6u l=10.6u ; bank unit, as above
XCEP0 outp sn cap_cmim w=10.6u l=10.6u ; bank unit, 4 units are 7.0 % of the 57 at the middle code
XCEP1 outp sn cap_cmim w=10.6u l=10.6u ; bank unit, as above
XCEP2 outp sn cap_cmim w=10.6u l=10.6u ; bank unit, as above
XCEP3 outp sn cap_cmim w=10.6u l=10.6u ; bank unit, as above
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
