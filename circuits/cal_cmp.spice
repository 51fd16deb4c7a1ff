.subckt cal_cmp ap an tp tn clk q vdd vss

* CLOCK PHASES
XMK1N clk_n clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum-size logic
XMK1P clk_n clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; twice the nmos for a mid-rail trip point
XMK2N clk_p clk_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; drives eight switch gates
XMK2P clk_p clk_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; twice the nmos
XMK3N clk_pb clk_p vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; drives eight switch gates
XMK3P clk_pb clk_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; twice the nmos

* FIRING DELAY
* The latch fires about 35 ns after the swap, once the sampling capacitors have settled
* onto tp and tn through the divider impedance.
XRD clk_p delay_rc vss rppd w=0.5u l=190u ; about 100 kohm, precision not needed
XCD delay_rc vss cap_cmim w=18u l=18u ; about 490 fF, tau near 50 ns with XRD
XMD1N delay_n delay_rc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum-size logic
XMD1P delay_n delay_rc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; twice the nmos
XMD2N delay_p delay_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum-size logic
XMD2P delay_p delay_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; twice the nmos
XMF1N fire_b clk_p fire_s vss sg13_lv_nmos w=1u l=0.13u ng=1 ; series pair of the nand, doubled width
XMF2N fire_s delay_p vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; series pair of the nand, doubled width
XMF1P fire_b clk_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; parallel pull-up of the nand
XMF2P fire_b delay_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; parallel pull-up of the nand

* SAMPLING SWITCHES
* While clk is low each capacitor sits on the opposite input and the latch inputs are held at vss.
* After the rising edge the swap moves inp by (ap - an) - (tp - tn) and inn by its negative.
XSA1N top_ap clk_pb an vss sg13_lv_nmos w=2u l=0.13u ng=1 ; transmission gate, both devices for 0.1 to 1 V inputs
XSA1P top_ap clk_p an vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; twice the nmos
XSA2N top_ap clk_p ap vss sg13_lv_nmos w=2u l=0.13u ng=1 ; transmission gate
XSA2P top_ap clk_pb ap vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; twice the nmos
XST1N top_tp clk_pb tp vss sg13_lv_nmos w=2u l=0.13u ng=1 ; transmission gate
XST1P top_tp clk_p tp vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; twice the nmos
XST2N top_tp clk_p tn vss sg13_lv_nmos w=2u l=0.13u ng=1 ; transmission gate
XST2P top_tp clk_pb tn vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; twice the nmos
XSB1N top_an clk_pb ap vss sg13_lv_nmos w=2u l=0.13u ng=1 ; transmission gate
XSB1P top_an clk_p ap vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; twice the nmos
XSB2N top_an clk_p an vss sg13_lv_nmos w=2u l=0.13u ng=1 ; transmission gate
XSB2P top_an clk_pb an vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; twice the nmos
XSU1N top_tn clk_pb tn vss sg13_lv_nmos w=2u l=0.13u ng=1 ; transmission gate
XSU1P top_tn clk_p tn vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; twice the nmos
XSU2N top_tn clk_p tp vss sg13_lv_nmos w=2u l=0.13u ng=1 ; transmission gate
XSU2P top_tn clk_pb tp vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; twice the nmos

* SAMPLING CAPACITORS
XCAP inp top_ap cap_cmim w=12u l=12u ; 216 fF, area for about 0.1 % ratio mismatch against XCTP
XCTP inp top_tp cap_cmim w=12u l=12u ; equal to XCAP so the threshold is exactly tp - tn
XCAN inn top_an cap_cmim w=12u l=12u ; mirror of XCAP
XCTN inn top_tn cap_cmim w=12u l=12u ; mirror of XCTP

* MATCHING CAPACITORS
* Each side also holds one capacitor on each input that its switched pair leaves free, through
* an always-on gate of the same size. In a decision inp and inn then see the same four sources
* through the same switches, so the latch kickback splits equally and stays common mode.
XCXP inp hold_an cap_cmim w=12u l=12u ; same as XCAP, static on an
XCDP inp hold_tp cap_cmim w=12u l=12u ; same as XCTP, static on tp
XCXN inn hold_ap cap_cmim w=12u l=12u ; same as XCAN, static on ap
XCDN inn hold_tn cap_cmim w=12u l=12u ; same as XCTN, static on tn
XSH1N hold_an vdd an vss sg13_lv_nmos w=2u l=0.13u ng=1 ; always-on copy of the sampling gate
XSH1P hold_an vss an vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; always-on copy
XSH2N hold_tp vdd tp vss sg13_lv_nmos w=2u l=0.13u ng=1 ; always-on copy
XSH2P hold_tp vss tp vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; always-on copy
XSH3N hold_ap vdd ap vss sg13_lv_nmos w=2u l=0.13u ng=1 ; always-on copy
XSH3P hold_ap vss ap vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; always-on copy
XSH4N hold_tn vdd tn vss sg13_lv_nmos w=2u l=0.13u ng=1 ; always-on copy
XSH4P hold_tn vss tn vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; always-on copy

* INPUT RESET
XMR1 inp clk_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; small reset switch, its charge lands equally on both sides
XMR2 inn clk_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; matched to MR1

* STRONGARM LATCH
* The tail turns on at the rising edge while the resets still hold x1, x2, out_a and out_b,
* so the channel charge of M1 and M2 lands on inp and inn during settling, not at the decision.
XMT tail clk_pb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; weak tail, L 0.5u keeps the current low while the resets hold
XM1 x1 inp tail vdd sg13_lv_pmos w=16u l=1u ng=4 ; pmos pair works with its gates near vss, 16 um2 for about 0.8 mV offset
XM2 x2 inn tail vdd sg13_lv_pmos w=16u l=1u ng=4 ; matched to M1
XM3 out_a out_b x1 vdd sg13_lv_pmos w=4u l=0.5u ng=1 ; cross-coupled pmos, L 0.5u for matching
XM4 out_b out_a x2 vdd sg13_lv_pmos w=4u l=0.5u ng=1 ; matched to M3
XM5 out_a out_b vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; cross-coupled nmos, L 0.5u for matching
XM6 out_b out_a vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; matched to M5
XME1 x1 fire_b x2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ; equalizes x1 and x2, whose resets carry the pair current before firing
XME2 out_a fire_b out_b vss sg13_lv_nmos w=1u l=0.13u ng=1 ; equalizes the outputs
XMR3 out_a fire_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; reset to vss, wide for a small drop with the pair current on
XMR4 out_b fire_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; matched to MR3
XMR5 x1 fire_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; clears the internal node, wide for a small drop
XMR6 x2 fire_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; matched to MR5

* LATCH OUTPUT BUFFERS
* Both inverters sit high in reset, so each latch output sees the same load whatever the last
* decision was.
XMBAN set_a out_a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum-size logic
XMBAP set_a out_a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; twice the nmos
XMBBN set_b out_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; matched to MBAN
XMBBP set_b out_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; matched to MBAP

* SR LATCH
* A third input on the hold_n gate clears the latch while the delayed clock is low, so it
* starts from q low at power-up and before every decision instead of from its metastable
* point. The clear comes back only after the firing delay once the clock falls, which
* keeps q steady across the clock edge at which the logic reads it.
XMS1A hold_p set_b nand_n1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ; series pull-down of the nand, doubled width
XMS1B nand_n1 hold_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; series pull-down, doubled width
XMS1C hold_p set_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; parallel pull-up of the nand
XMS1D hold_p hold_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; parallel pull-up
XMS2A hold_n set_a nand_n2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; series pull-down of the three-input nand, tripled width
XMS2B nand_n2 hold_p nand_n3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; series pull-down, tripled width
XMS2E nand_n3 delay_p vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; clear input, tripled width
XMS2C hold_n set_a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; parallel pull-up of the nand
XMS2D hold_n hold_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; parallel pull-up
XMS2F hold_n delay_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; clear pull-up, holds hold_n high while delay_p is low

* OUTPUT
XMQN q hold_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; drives one buf_1 input
XMQP q hold_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; twice the nmos

.ends cal_cmp
