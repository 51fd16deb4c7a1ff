.subckt cmp_ct ap an bp bn rst q qb ib vdd vss

* BIAS AND TAILS
XMB ib ib vss vss sg13_lv_nmos w=2u l=1u ng=1 ; unit diode for the 5 uA from the bias cell
XMTA1 tail_a ib vss vss sg13_lv_nmos w=2u l=1u ng=1 ; six units give 30 uA for pair A
XMTA2 tail_a ib vss vss sg13_lv_nmos w=2u l=1u ng=1 ; unit
XMTA3 tail_a ib vss vss sg13_lv_nmos w=2u l=1u ng=1 ; unit
XMTA4 tail_a ib vss vss sg13_lv_nmos w=2u l=1u ng=1 ; unit
XMTA5 tail_a ib vss vss sg13_lv_nmos w=2u l=1u ng=1 ; unit
XMTA6 tail_a ib vss vss sg13_lv_nmos w=2u l=1u ng=1 ; unit
XMTB1 tail_b ib vss vss sg13_lv_nmos w=2u l=1u ng=1 ; six units give 30 uA for pair B, same as pair A
XMTB2 tail_b ib vss vss sg13_lv_nmos w=2u l=1u ng=1 ; unit
XMTB3 tail_b ib vss vss sg13_lv_nmos w=2u l=1u ng=1 ; unit
XMTB4 tail_b ib vss vss sg13_lv_nmos w=2u l=1u ng=1 ; unit
XMTB5 tail_b ib vss vss sg13_lv_nmos w=2u l=1u ng=1 ; unit
XMTB6 tail_b ib vss vss sg13_lv_nmos w=2u l=1u ng=1 ; unit

* INPUT PAIRS
XMA1 dn ap tail_a vss sg13_lv_nmos w=40u l=1u ng=8 ; 40 um2 for about 0.9 mV pair offset, weak inversion for headroom at vcm 0.594 V
XMA2 dp an tail_a vss sg13_lv_nmos w=40u l=1u ng=8 ; matched to MA1
XMB1 dn bp tail_b vss sg13_lv_nmos w=40u l=1u ng=8 ; same size and tail as pair A, so both pairs have equal gm
XMB2 dp bn tail_b vss sg13_lv_nmos w=40u l=1u ng=8 ; matched to MB1

* PREAMP LOADS
XMP1 dn dn vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ; diode load, short L for a fast node
XMP2 dp dp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ; matched to MP1
XMP3 dn dp vdd vdd sg13_lv_pmos w=3u l=0.5u ng=1 ; cross-coupled at 3/4 of the diode, gain x4 with margin against hysteresis
XMP4 dp dn vdd vdd sg13_lv_pmos w=3u l=0.5u ng=1 ; matched to MP3

* GAIN STAGE
XMP5 m1 dp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ; 1:1 copy of the diode load
XMN5 m1 m1 vss vss sg13_lv_nmos w=2u l=2u ng=1 ; mirror diode, L 2u lowers gm so its mismatch is small at dp
XMP6 op dn vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ; 1:1 copy of the diode load, drives the high-gain node
XMN6 op m1 vss vss sg13_lv_nmos w=2u l=2u ng=1 ; matched to MN5
XMP7 m2 dn vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ; mirror image of MP5 for the complement
XMN7 m2 m2 vss vss sg13_lv_nmos w=2u l=2u ng=1 ; matched to MN5
XMP8 on dp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ; mirror image of MP6
XMN8 on m2 vss vss sg13_lv_nmos w=2u l=2u ng=1 ; matched to MN5

* THIRD STAGE
XMC1N sn op vss vss sg13_lv_nmos w=2u l=2u ng=1 ; same as MN6, so op at its resting level balances the pmos copy
XMC1P sn dp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ; copy of the diode load, moves opposite to op
XMC2N sp on vss vss sg13_lv_nmos w=2u l=2u ng=1 ; same as MC1N
XMC2P sp dn vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ; same as MC1P

* INVERTERS
XMI1N xp sn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; small first inverter keeps the load on sn low
XMI1P xp sn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; twice the nmos for a mid-rail trip point
XMI2N xn sp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; same as MI1N
XMI2P xn sp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; same as MI1P

* HOLD WHILE NOT RUNNING
* The integrators are shorted in reset and calibration, so both pairs see no input. Left free, the
* third stage then rests at the inverter trip points and the output latch dithers for the whole search,
* which stopped the transient at ss_cold. rst forces q low until the loop runs.
XMHN sp rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; overpowers the 4u/0.5u pmos of the third stage by about 5 to 1
XMHI rstb rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum inverter, rst is static
XMHJ rstb rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; minimum inverter
XMHP sn rstb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; overpowers the 2u/2u nmos of the third stage
XMHD sn vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; always off, gives sn the drain load of XMHN
XMHE sp vdd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; always off, gives sp the drain load of XMHP

* OUTPUT LATCH
XML1N xn xp vss vss sg13_lv_nmos w=0.2u l=0.5u ng=1 ; weak keeper, loses to the inverters on every edge
XML1P xn xp vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ; weak keeper
XML2N xp xn vss vss sg13_lv_nmos w=0.2u l=0.5u ng=1 ; weak keeper
XML2P xp xn vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ; weak keeper

* OUTPUT DRIVERS
XMO1N q xn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; drives about 10 fF of level shifter input
XMO1P q xn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; balanced edges
XMO2N qb xp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; same as MO1N
XMO2P qb xp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; same as MO1P

.ends cmp_ct
