.subckt in_replica in x xb pvdd vss

* PHASE SPLIT
* The pass gate stands in for an inverter delay, so x and xb see one stage each.
XMAN a in vss vss sg13_hv_nmos w=2u l=0.6u ng=1 ; sized for a sharp edge on the 20u output gates
XMAP a in pvdd pvdd sg13_hv_pmos w=6u l=0.5u ng=1 ; 3 times the NMOS W, the output gate load is mostly PMOS
XMTN b pvdd in vss sg13_hv_nmos w=2u l=0.6u ng=1 ; always-on pass gate, matches the inverter delay
XMTP b vss in pvdd sg13_hv_pmos w=6u l=0.5u ng=1 ; always-on pass gate, matches XMAP

* OUTPUTS
XMXN x a vss vss sg13_hv_nmos w=4u l=0.6u ng=1 ; 440 ohm at 3.0 V ss cold
XMXP x a pvdd pvdd sg13_hv_pmos w=16u l=0.5u ng=2 ; 460 ohm at 3.0 V ss cold, equal to the NMOS so the mean of x stays true
XMYN xb b vss vss sg13_hv_nmos w=4u l=0.6u ng=1 ; matches XMXN
XMYP xb b pvdd pvdd sg13_hv_pmos w=16u l=0.5u ng=2 ; matches XMXP

.ends
