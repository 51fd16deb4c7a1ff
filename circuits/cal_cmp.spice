.subckt cal_cmp ap an tp tn clk q vdd vss

* CLOCK PHASES
* The input and preamplifier resets open on clk_n and rst_p, and the swap follows on clk_p
* and clk_pb behind a slow inverter. A reset still conducting during the swap would let part
* of the sampled difference leak into tp.
* The inverter is slowed by a capacitor on swap_n rather than by long channels. A long pmos
* still on at the fast rst_p edge dumps its channel charge into swap_n and drives it about
* 0.5 V beyond the rails, over the lv rating of the nmos.
XMK1N clk_n clk nand_k vss sg13_lv_nmos w=1u l=0.13u ng=1 ; series pair of the nand, doubled width
XMK1S nand_k wait_p vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; series pair of the nand, doubled width
XMK1P clk_n clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; parallel pull-up, opens the resets at once when clk falls
XMK1Q clk_n wait_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; parallel pull-up of the nand
XMK2N rst_p clk_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; drives four reset gates
XMK2P rst_p clk_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; twice the nmos
XMK3N swap_n rst_p vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ; L 0.5u, with XCS holds the swap back about 1 ns after the resets
XMK3P swap_n rst_p vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; twice the nmos, its channel charge is small against XCS
XCS swap_n vss cap_cmim w=8u l=8u ; about 97 fF, keeps swap_n within 30 mV of the rails at ff_hot
XMK4N clk_p swap_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; drives eight wide switch gates
XMK4P clk_p swap_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; twice the nmos
XMK5N clk_pb clk_p vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; drives eight wide switch gates
XMK5P clk_pb clk_p vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; twice the nmos

* SWAP DELAY
* The gated clock rises as drive falls, while OTA1 still lags the end of the ramp by
* about 35 ns. The resets open and the capacitors swap only once wait_p has followed clk
* through about 120 ns of RC, when v1 has settled. The falling edge is not delayed.
XMW1N clk_b clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum-size logic, keeps the RC off the kit gate
XMW1P clk_b clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; twice the nmos
XRW clk_b wait_rc vss rppd w=0.5u l=190u ; about 100 kohm, precision not needed
XCW wait_rc vss cap_cmim w=34u l=34u ; about 1.7 pF, tau near 170 ns with XRW
XMW2N wait_a wait_rc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum-size logic
XMW2P wait_a wait_rc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; twice the nmos
XMW3N wait_b wait_a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; sharpens the slow edge of wait_a
XMW3P wait_b wait_a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; twice the nmos
XMW4N wait_p wait_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; drives the clock nand with a sharp edge
XMW4P wait_p wait_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; twice the nmos

* FIRING DELAY
* The latch fires about 35 ns after the swap, once both preamplifier stages have settled.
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
* While clk is low each capacitor sits on the opposite input and inp and inn are held at tp.
* After the rising edge the swap moves inp by (ap - an) - (tp - tn) and inn by its negative.
XSA1N top_ap clk_pb an vss sg13_lv_nmos w=4u l=0.13u ng=2 ; transmission gate, both devices for 0.1 to 1 V inputs, wide for the 486 fF tops at ss_cold
XSA1P top_ap clk_p an vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; twice the nmos
XSA2N top_ap clk_p ap vss sg13_lv_nmos w=4u l=0.13u ng=2 ; transmission gate
XSA2P top_ap clk_pb ap vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; twice the nmos
XST1N top_tp clk_pb tp vss sg13_lv_nmos w=4u l=0.13u ng=2 ; transmission gate
XST1P top_tp clk_p tp vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; twice the nmos
XST2N top_tp clk_p tn vss sg13_lv_nmos w=4u l=0.13u ng=2 ; transmission gate
XST2P top_tp clk_pb tn vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; twice the nmos
XSB1N top_an clk_pb ap vss sg13_lv_nmos w=4u l=0.13u ng=2 ; transmission gate
XSB1P top_an clk_p ap vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; twice the nmos
XSB2N top_an clk_p an vss sg13_lv_nmos w=4u l=0.13u ng=2 ; transmission gate
XSB2P top_an clk_pb an vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; twice the nmos
XSU1N top_tn clk_pb tn vss sg13_lv_nmos w=4u l=0.13u ng=2 ; transmission gate
XSU1P top_tn clk_p tn vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; twice the nmos
XSU2N top_tn clk_p tp vss sg13_lv_nmos w=4u l=0.13u ng=2 ; transmission gate
XSU2P top_tn clk_pb tp vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; twice the nmos

* SAMPLING CAPACITORS
* The preamplifier removes the transistor offsets, so the ratio of XCAP to XCTP (and of XCAN
* to XCTN) is what is left. It sets the threshold to (tp - tn) times that ratio.
XCAP inp top_ap cap_cmim w=18u l=18u ; 486 fF, 324 um2 for about 0.08 % ratio mismatch against XCTP
XCTP inp top_tp cap_cmim w=18u l=18u ; equal to XCAP so the threshold is exactly tp - tn
XCAN inn top_an cap_cmim w=18u l=18u ; mirror of XCAP
XCTN inn top_tn cap_cmim w=18u l=18u ; mirror of XCTP

* MATCHING CAPACITORS
* Each side also holds one capacitor on each input that its switched pair leaves free, through
* an always-on gate of the same size. After the reset opens, inp and inn then see the same four
* sources, so later input movement and kickback stay common mode.
XCXP inp hold_an cap_cmim w=18u l=18u ; same as XCAP, static on an
XCDP inp hold_tp cap_cmim w=18u l=18u ; same as XCTP, static on tp
XCXN inn hold_ap cap_cmim w=18u l=18u ; same as XCAN, static on ap
XCDN inn hold_tn cap_cmim w=18u l=18u ; same as XCTN, static on tn
XSH1N hold_an vdd an vss sg13_lv_nmos w=4u l=0.13u ng=2 ; always-on copy of the sampling gate
XSH1P hold_an vss an vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; always-on copy
XSH2N hold_tp vdd tp vss sg13_lv_nmos w=4u l=0.13u ng=2 ; always-on copy
XSH2P hold_tp vss tp vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; always-on copy
XSH3N hold_ap vdd ap vss sg13_lv_nmos w=4u l=0.13u ng=2 ; always-on copy
XSH3P hold_ap vss ap vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; always-on copy
XSH4N hold_tn vdd tn vss sg13_lv_nmos w=4u l=0.13u ng=2 ; always-on copy
XSH4P hold_tn vss tn vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; always-on copy

* INPUT RESET
* inp and inn rest on tp, which puts the nmos preamplifier pair near 0.56 V with a DC path.
XMR1N inp clk_n tp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; small, its charge lands equally on both sides
XMR1P inp rst_p tp vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; pmos half, the nmos alone is weak at 0.56 V and 1.08 V
XMR2N inn clk_n tp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; matched to MR1N
XMR2P inn rst_p tp vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; matched to MR1P

* PREAMPLIFIER BIAS
XRB vdd bias_n vss rppd w=0.5u l=285u ; about 150 kohm, 5 uA, tracks the load resistors over corners
XMB bias_n bias_n vss vss sg13_lv_nmos w=5u l=1u ng=1 ; mirror reference, L 1u for matching

* PREAMPLIFIER STAGE 1
* Both stages stay biased while clk is low, and their output offsets are stored on the
* coupling capacitors behind them. Each stage gives a gain of about 8 at tt.
XMT1 tail1 bias_n vss vss sg13_lv_nmos w=10u l=1u ng=2 ; twice the reference, 10 uA
XMA1 amp1_n inp tail1 vss sg13_lv_nmos w=8u l=0.5u ng=2 ; near weak inversion for gm/I about 20
XMA2 amp1_p inn tail1 vss sg13_lv_nmos w=8u l=0.5u ng=2 ; matched to MA1
XRA1 vdd amp1_n vss rppd w=0.5u l=190u ; about 100 kohm, 0.5 V drop at 5 uA
XRA2 vdd amp1_p vss rppd w=0.5u l=190u ; matched to RA1

* COUPLING TO STAGE 2
XCC1P amp1_p mid_p cap_cmim w=10u l=10u ; 150 fF, four times the stage 2 gate
XCC1N amp1_n mid_n cap_cmim w=10u l=10u ; matched to CC1P
XMR3N mid_p clk_n tp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; stores the stage 1 offset
XMR3P mid_p rst_p tp vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; pmos half
XMR4N mid_n clk_n tp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; matched to MR3N
XMR4P mid_n rst_p tp vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; matched to MR3P

* PREAMPLIFIER STAGE 2
XMT2 tail2 bias_n vss vss sg13_lv_nmos w=10u l=1u ng=2 ; twice the reference, 10 uA
XMA3 amp2_n mid_p tail2 vss sg13_lv_nmos w=8u l=0.5u ng=2 ; same as stage 1
XMA4 amp2_p mid_n tail2 vss sg13_lv_nmos w=8u l=0.5u ng=2 ; matched to MA3
XRA3 vdd amp2_n vss rppd w=0.5u l=190u ; about 100 kohm
XRA4 vdd amp2_p vss rppd w=0.5u l=190u ; matched to RA3

* COUPLING TO THE LATCH
* The latch inputs rest on vss, where its pmos pair works. A strong decision drives one of
* them a few hundred mV below vss until the reset closes again.
XCC2P amp2_p lat_p cap_cmim w=11.5u l=11.5u ; 200 fF, four times the latch gate
XCC2N amp2_n lat_n cap_cmim w=11.5u l=11.5u ; matched to CC2P
XMR5 lat_p clk_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; stores the stage 2 offset
XMR6 lat_n clk_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; matched to MR5

* STRONGARM LATCH
* The tail turns on at the swap while the resets still hold x1, x2, out_a and out_b,
* so the channel charge of M1 and M2 is drawn before the decision.
XMT tail clk_pb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; weak tail, L 0.5u keeps the current low while the resets hold
XM1 x1 lat_p tail vdd sg13_lv_pmos w=8u l=0.5u ng=2 ; its offset is divided by the preamplifier gain, sized for a light load on CC2P
XM2 x2 lat_n tail vdd sg13_lv_pmos w=8u l=0.5u ng=2 ; matched to M1
XM3 out_a out_b x1 vdd sg13_lv_pmos w=4u l=0.5u ng=1 ; cross-coupled pmos, L 0.5u for matching
XM4 out_b out_a x2 vdd sg13_lv_pmos w=4u l=0.5u ng=1 ; matched to M3
XM5 out_a out_b vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; cross-coupled nmos, L 0.5u for matching
XM6 out_b out_a vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; matched to M5
XME1 x1 fire_b x2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ; equalizes x1 and x2, whose resets carry the pair current before firing
XME2 out_a fire_b out_b vss sg13_lv_nmos w=1u l=0.13u ng=1 ; equalizes the outputs
XMR7 out_a fire_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; reset to vss, wide for a small drop with the pair current on
XMR8 out_b fire_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; matched to MR7
XMR9 x1 fire_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; clears the internal node, wide for a small drop
XMR10 x2 fire_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; matched to MR9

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

* NODE CAPACITANCE
* The firing chain and the SR latch switch within one time step of the search. Resting on
* a few femtofarads each, their nodes let a small error in the first Newton step of a
* decision grow stage by stage to hundreds of volts, from which the PSP models returned NaN.
XCN1 delay_n vss cap_cmim w=3.6u l=3.6u ; about 20 fF, several times the next gate
XCN2 delay_p vss cap_cmim w=3.6u l=3.6u ; about 20 fF
XCN3 fire_b vss cap_cmim w=3.6u l=3.6u ; about 20 fF beside six reset gates
XCN4 fire_s vss cap_cmim w=2.6u l=2.6u ; about 10 fF on the stack node of the firing nand
XCN5 set_a vss cap_cmim w=2.6u l=2.6u ; about 10 fF, both latch sides alike
XCN6 set_b vss cap_cmim w=2.6u l=2.6u ; matched to XCN5
XCN7 hold_p vss cap_cmim w=2.6u l=2.6u ; about 10 fF
XCN8 hold_n vss cap_cmim w=2.6u l=2.6u ; matched to XCN7
XCN9 nand_n1 vss cap_cmim w=2.6u l=2.6u ; about 10 fF on each stack node of the SR latch
XCN10 nand_n2 vss cap_cmim w=2.6u l=2.6u ; about 10 fF
XCN11 nand_n3 vss cap_cmim w=2.6u l=2.6u ; about 10 fF
XCN12 clk_b vss cap_cmim w=3.6u l=3.6u ; about 20 fF ahead of the swap delay
XCN13 wait_a vss cap_cmim w=3.6u l=3.6u ; about 20 fF, several times the next gate
XCN15 wait_b vss cap_cmim w=2.6u l=2.6u ; about 10 fF
XCN14 nand_k vss cap_cmim w=2.6u l=2.6u ; about 10 fF on the stack node of the clock nand

.ends cal_cmp
