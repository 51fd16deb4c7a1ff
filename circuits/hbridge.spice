.subckt hbridge gp gn out pvdd vss
XMP out gp pvdd pvdd sg13_hv_pmos w=8800u l=0.5u ng=880 ; 7.3 kohm um at 3.0 V ss cold gives 0.83 ohm, 10u fingers
XMN out gn vss vss sg13_hv_nmos w=2400u l=0.6u ng=240 ; 1.76 kohm um at 3.0 V ss cold gives 0.73 ohm, L 0.6u for the 3.6 V gate swing
.ends
