.subckt bias vdd vss ib1 ib2 ib3 ib4

* BETA MULTIPLIER CORE
XMN1 nbias nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 ; unit, L 1u for matching against the 4 units of MN2
XMN2A pbias nbias nres vss sg13_lv_nmos w=2u l=1u ng=1 ; four units give K 4
XMN2B pbias nbias nres vss sg13_lv_nmos w=2u l=1u ng=1 ; unit copy of MN1
XMN2C pbias nbias nres vss sg13_lv_nmos w=2u l=1u ng=1 ; unit copy of MN1
XMN2D pbias nbias nres vss sg13_lv_nmos w=2u l=1u ng=1 ; unit copy of MN1
XR1 nres vss vss rppd w=2u l=126u ; sets 5 uA at tt with K 4, precision width
XMP1 nbias pbias vdd vdd sg13_lv_pmos w=6u l=2u ng=1 ; L 2u for output resistance, Vsg near 0.6 V at 5 uA
XMP2 pbias pbias vdd vdd sg13_lv_pmos w=6u l=2u ng=1 ; diode, same unit as every mirror output

* START-UP
XMS1 start vss vdd vdd sg13_lv_pmos w=0.15u l=60u ng=1 ; weak pull-up, about 0.1 uA so the core pull-down wins easily
XMS2 start nbias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; pulls start low once nbias rises, wide for margin in weak inversion
XMS3 pbias start nbias vss sg13_lv_nmos w=1u l=0.5u ng=1 ; injects current from the pmos diode into nbias

* OUTPUT MIRRORS
XMO1 ib1 pbias vdd vdd sg13_lv_pmos w=6u l=2u ng=1 ; 1:1 unit with MP2, long L for output resistance
XMO2 ib2 pbias vdd vdd sg13_lv_pmos w=6u l=2u ng=1 ; 1:1 unit with MP2
XMO3 ib3 pbias vdd vdd sg13_lv_pmos w=6u l=2u ng=1 ; 1:1 unit with MP2
XMO4 ib4 pbias vdd vdd sg13_lv_pmos w=6u l=2u ng=1 ; 1:1 unit with MP2

.ends bias
