.subckt cap_trim top bot b0 b1 b2 b3 b4 vdd vss

* FIXED PART
* Built from the bank's unit, so the fixed part and the bits share one array and track.
XCF_0 top bot cap_cmim w=10.6u l=10.6u ; 41 units give 7.0 pF, which centres the search codes between ss_cold and ff_hot
XCF_1 top bot cap_cmim w=10.6u l=10.6u ; fixed unit
XCF_2 top bot cap_cmim w=10.6u l=10.6u ; fixed unit
XCF_3 top bot cap_cmim w=10.6u l=10.6u ; fixed unit
XCF_4 top bot cap_cmim w=10.6u l=10.6u ; fixed unit
XCF_5 top bot cap_cmim w=10.6u l=10.6u ; fixed unit
XCF_6 top bot cap_cmim w=10.6u l=10.6u ; fixed unit
XCF_7 top bot cap_cmim w=10.6u l=10.6u ; fixed unit
XCF_8 top bot cap_cmim w=10.6u l=10.6u ; fixed unit
XCF_9 top bot cap_cmim w=10.6u l=10.6u ; fixed unit
XCF_10 top bot cap_cmim w=10.6u l=10.6u ; fixed unit
XCF_11 top bot cap_cmim w=10.6u l=10.6u ; fixed unit
XCF_12 top bot cap_cmim w=10.6u l=10.6u ; fixed unit
XCF_13 top bot cap_cmim w=10.6u l=10.6u ; fixed unit
XCF_14 top bot cap_cmim w=10.6u l=10.6u ; fixed unit
XCF_15 top bot cap_cmim w=10.6u l=10.6u ; fixed unit
XCF_16 top bot cap_cmim w=10.6u l=10.6u ; fixed unit
XCF_17 top bot cap_cmim w=10.6u l=10.6u ; fixed unit
XCF_18 top bot cap_cmim w=10.6u l=10.6u ; fixed unit
XCF_19 top bot cap_cmim w=10.6u l=10.6u ; fixed unit
XCF_20 top bot cap_cmim w=10.6u l=10.6u ; fixed unit
XCF_21 top bot cap_cmim w=10.6u l=10.6u ; fixed unit
XCF_22 top bot cap_cmim w=10.6u l=10.6u ; fixed unit
XCF_23 top bot cap_cmim w=10.6u l=10.6u ; fixed unit
XCF_24 top bot cap_cmim w=10.6u l=10.6u ; fixed unit
XCF_25 top bot cap_cmim w=10.6u l=10.6u ; fixed unit
XCF_26 top bot cap_cmim w=10.6u l=10.6u ; fixed unit
XCF_27 top bot cap_cmim w=10.6u l=10.6u ; fixed unit
XCF_28 top bot cap_cmim w=10.6u l=10.6u ; fixed unit
XCF_29 top bot cap_cmim w=10.6u l=10.6u ; fixed unit
XCF_30 top bot cap_cmim w=10.6u l=10.6u ; fixed unit
XCF_31 top bot cap_cmim w=10.6u l=10.6u ; fixed unit
XCF_32 top bot cap_cmim w=10.6u l=10.6u ; fixed unit
XCF_33 top bot cap_cmim w=10.6u l=10.6u ; fixed unit
XCF_34 top bot cap_cmim w=10.6u l=10.6u ; fixed unit
XCF_35 top bot cap_cmim w=10.6u l=10.6u ; fixed unit
XCF_36 top bot cap_cmim w=10.6u l=10.6u ; fixed unit
XCF_37 top bot cap_cmim w=10.6u l=10.6u ; fixed unit
XCF_38 top bot cap_cmim w=10.6u l=10.6u ; fixed unit
XCF_39 top bot cap_cmim w=10.6u l=10.6u ; fixed unit
XCF_40 top bot cap_cmim w=10.6u l=10.6u ; fixed unit

* BIT 0
XC0_0 top bank0 cap_cmim w=10.6u l=10.6u ; 170 fF unit, repeated so the bit ratios track
XN0 bank0 b0 bot vss sg13_lv_nmos w=1u l=0.13u ng=1 ; width follows the bit, R_on*C at most 5.3 ns (ss_cold, node at 0.59 V)
XP0 bank0 b0n bot vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; PMOS carries the 0.75 to 0.95 V summing nodes where the NMOS is weak
XIN0 b0n b0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; static bit, minimum inverter
XIP0 b0n b0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; static bit, minimum inverter

* BIT 1
XC1_0 top bank1 cap_cmim w=10.6u l=10.6u ; 170 fF unit, repeated so the bit ratios track
XC1_1 top bank1 cap_cmim w=10.6u l=10.6u ; 170 fF unit, repeated so the bit ratios track
XN1 bank1 b1 bot vss sg13_lv_nmos w=2u l=0.13u ng=1 ; width follows the bit, R_on*C at most 5.3 ns (ss_cold, node at 0.59 V)
XP1 bank1 b1n bot vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; PMOS carries the 0.75 to 0.95 V summing nodes where the NMOS is weak
XIN1 b1n b1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; static bit, minimum inverter
XIP1 b1n b1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; static bit, minimum inverter

* BIT 2
XC2_0 top bank2 cap_cmim w=10.6u l=10.6u ; 170 fF unit, repeated so the bit ratios track
XC2_1 top bank2 cap_cmim w=10.6u l=10.6u ; 170 fF unit, repeated so the bit ratios track
XC2_2 top bank2 cap_cmim w=10.6u l=10.6u ; 170 fF unit, repeated so the bit ratios track
XC2_3 top bank2 cap_cmim w=10.6u l=10.6u ; 170 fF unit, repeated so the bit ratios track
XN2 bank2 b2 bot vss sg13_lv_nmos w=4u l=0.13u ng=1 ; width follows the bit, R_on*C at most 5.3 ns (ss_cold, node at 0.59 V)
XP2 bank2 b2n bot vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; PMOS carries the 0.75 to 0.95 V summing nodes where the NMOS is weak
XIN2 b2n b2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; static bit, minimum inverter
XIP2 b2n b2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; static bit, minimum inverter

* BIT 3
XC3_0 top bank3 cap_cmim w=10.6u l=10.6u ; 170 fF unit, repeated so the bit ratios track
XC3_1 top bank3 cap_cmim w=10.6u l=10.6u ; 170 fF unit, repeated so the bit ratios track
XC3_2 top bank3 cap_cmim w=10.6u l=10.6u ; 170 fF unit, repeated so the bit ratios track
XC3_3 top bank3 cap_cmim w=10.6u l=10.6u ; 170 fF unit, repeated so the bit ratios track
XC3_4 top bank3 cap_cmim w=10.6u l=10.6u ; 170 fF unit, repeated so the bit ratios track
XC3_5 top bank3 cap_cmim w=10.6u l=10.6u ; 170 fF unit, repeated so the bit ratios track
XC3_6 top bank3 cap_cmim w=10.6u l=10.6u ; 170 fF unit, repeated so the bit ratios track
XC3_7 top bank3 cap_cmim w=10.6u l=10.6u ; 170 fF unit, repeated so the bit ratios track
XN3 bank3 b3 bot vss sg13_lv_nmos w=8u l=0.13u ng=2 ; width follows the bit, R_on*C at most 5.3 ns (ss_cold, node at 0.59 V)
XP3 bank3 b3n bot vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; PMOS carries the 0.75 to 0.95 V summing nodes where the NMOS is weak
XIN3 b3n b3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; static bit, minimum inverter
XIP3 b3n b3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; static bit, minimum inverter

* BIT 4
XC4_0 top bank4 cap_cmim w=10.6u l=10.6u ; 170 fF unit, repeated so the bit ratios track
XC4_1 top bank4 cap_cmim w=10.6u l=10.6u ; 170 fF unit, repeated so the bit ratios track
XC4_2 top bank4 cap_cmim w=10.6u l=10.6u ; 170 fF unit, repeated so the bit ratios track
XC4_3 top bank4 cap_cmim w=10.6u l=10.6u ; 170 fF unit, repeated so the bit ratios track
XC4_4 top bank4 cap_cmim w=10.6u l=10.6u ; 170 fF unit, repeated so the bit ratios track
XC4_5 top bank4 cap_cmim w=10.6u l=10.6u ; 170 fF unit, repeated so the bit ratios track
XC4_6 top bank4 cap_cmim w=10.6u l=10.6u ; 170 fF unit, repeated so the bit ratios track
XC4_7 top bank4 cap_cmim w=10.6u l=10.6u ; 170 fF unit, repeated so the bit ratios track
XC4_8 top bank4 cap_cmim w=10.6u l=10.6u ; 170 fF unit, repeated so the bit ratios track
XC4_9 top bank4 cap_cmim w=10.6u l=10.6u ; 170 fF unit, repeated so the bit ratios track
XC4_10 top bank4 cap_cmim w=10.6u l=10.6u ; 170 fF unit, repeated so the bit ratios track
XC4_11 top bank4 cap_cmim w=10.6u l=10.6u ; 170 fF unit, repeated so the bit ratios track
XC4_12 top bank4 cap_cmim w=10.6u l=10.6u ; 170 fF unit, repeated so the bit ratios track
XC4_13 top bank4 cap_cmim w=10.6u l=10.6u ; 170 fF unit, repeated so the bit ratios track
XC4_14 top bank4 cap_cmim w=10.6u l=10.6u ; 170 fF unit, repeated so the bit ratios track
XC4_15 top bank4 cap_cmim w=10.6u l=10.6u ; 170 fF unit, repeated so the bit ratios track
XN4 bank4 b4 bot vss sg13_lv_nmos w=16u l=0.13u ng=4 ; width follows the bit, R_on*C at most 5.3 ns (ss_cold, node at 0.59 V)
XP4 bank4 b4n bot vdd sg13_lv_pmos w=32u l=0.13u ng=8 ; PMOS carries the 0.75 to 0.95 V summing nodes where the NMOS is weak
XIN4 b4n b4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; static bit, minimum inverter
XIP4 b4n b4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; static bit, minimum inverter
.ends
