.subckt pvdd_ok pvdd vref ok vdd vss

* PVDD DIVIDER
* Both legs are built from one 60u unit, so the tap ratio of 20/90 holds over corners
* and temperature. ok rises at 0.6 V * 90/20 = 2.70 V and falls at 0.6 V * 90.4/20.4 = 2.66 V.
XRT1 pvdd top1 vss rppd w=0.5u l=60u ; unit, 31 kohm, 70 units above the tap
XRT2 top1 top2 vss rppd w=0.5u l=60u ; unit
XRT3 top2 top3 vss rppd w=0.5u l=60u ; unit
XRT4 top3 top4 vss rppd w=0.5u l=60u ; unit
XRT5 top4 top5 vss rppd w=0.5u l=60u ; unit
XRT6 top5 top6 vss rppd w=0.5u l=60u ; unit
XRT7 top6 top7 vss rppd w=0.5u l=60u ; unit
XRT8 top7 top8 vss rppd w=0.5u l=60u ; unit
XRT9 top8 top9 vss rppd w=0.5u l=60u ; unit
XRT10 top9 top10 vss rppd w=0.5u l=60u ; unit
XRT11 top10 top11 vss rppd w=0.5u l=60u ; unit
XRT12 top11 top12 vss rppd w=0.5u l=60u ; unit
XRT13 top12 top13 vss rppd w=0.5u l=60u ; unit
XRT14 top13 top14 vss rppd w=0.5u l=60u ; unit
XRT15 top14 top15 vss rppd w=0.5u l=60u ; unit
XRT16 top15 top16 vss rppd w=0.5u l=60u ; unit
XRT17 top16 top17 vss rppd w=0.5u l=60u ; unit
XRT18 top17 top18 vss rppd w=0.5u l=60u ; unit
XRT19 top18 top19 vss rppd w=0.5u l=60u ; unit
XRT20 top19 top20 vss rppd w=0.5u l=60u ; unit
XRT21 top20 top21 vss rppd w=0.5u l=60u ; unit
XRT22 top21 top22 vss rppd w=0.5u l=60u ; unit
XRT23 top22 top23 vss rppd w=0.5u l=60u ; unit
XRT24 top23 top24 vss rppd w=0.5u l=60u ; unit
XRT25 top24 top25 vss rppd w=0.5u l=60u ; unit
XRT26 top25 top26 vss rppd w=0.5u l=60u ; unit
XRT27 top26 top27 vss rppd w=0.5u l=60u ; unit
XRT28 top27 top28 vss rppd w=0.5u l=60u ; unit
XRT29 top28 top29 vss rppd w=0.5u l=60u ; unit
XRT30 top29 top30 vss rppd w=0.5u l=60u ; unit
XRT31 top30 top31 vss rppd w=0.5u l=60u ; unit
XRT32 top31 top32 vss rppd w=0.5u l=60u ; unit
XRT33 top32 top33 vss rppd w=0.5u l=60u ; unit
XRT34 top33 top34 vss rppd w=0.5u l=60u ; unit
XRT35 top34 top35 vss rppd w=0.5u l=60u ; unit
XRT36 top35 top36 vss rppd w=0.5u l=60u ; unit
XRT37 top36 top37 vss rppd w=0.5u l=60u ; unit
XRT38 top37 top38 vss rppd w=0.5u l=60u ; unit
XRT39 top38 top39 vss rppd w=0.5u l=60u ; unit
XRT40 top39 top40 vss rppd w=0.5u l=60u ; unit
XRT41 top40 top41 vss rppd w=0.5u l=60u ; unit
XRT42 top41 top42 vss rppd w=0.5u l=60u ; unit
XRT43 top42 top43 vss rppd w=0.5u l=60u ; unit
XRT44 top43 top44 vss rppd w=0.5u l=60u ; unit
XRT45 top44 top45 vss rppd w=0.5u l=60u ; unit
XRT46 top45 top46 vss rppd w=0.5u l=60u ; unit
XRT47 top46 top47 vss rppd w=0.5u l=60u ; unit
XRT48 top47 top48 vss rppd w=0.5u l=60u ; unit
XRT49 top48 top49 vss rppd w=0.5u l=60u ; unit
XRT50 top49 top50 vss rppd w=0.5u l=60u ; unit
XRT51 top50 top51 vss rppd w=0.5u l=60u ; unit
XRT52 top51 top52 vss rppd w=0.5u l=60u ; unit
XRT53 top52 top53 vss rppd w=0.5u l=60u ; unit
XRT54 top53 top54 vss rppd w=0.5u l=60u ; unit
XRT55 top54 top55 vss rppd w=0.5u l=60u ; unit
XRT56 top55 top56 vss rppd w=0.5u l=60u ; unit
XRT57 top56 top57 vss rppd w=0.5u l=60u ; unit
XRT58 top57 top58 vss rppd w=0.5u l=60u ; unit
XRT59 top58 top59 vss rppd w=0.5u l=60u ; unit
XRT60 top59 top60 vss rppd w=0.5u l=60u ; unit
XRT61 top60 top61 vss rppd w=0.5u l=60u ; unit
XRT62 top61 top62 vss rppd w=0.5u l=60u ; unit
XRT63 top62 top63 vss rppd w=0.5u l=60u ; unit
XRT64 top63 top64 vss rppd w=0.5u l=60u ; unit
XRT65 top64 top65 vss rppd w=0.5u l=60u ; unit
XRT66 top65 top66 vss rppd w=0.5u l=60u ; unit
XRT67 top66 top67 vss rppd w=0.5u l=60u ; unit
XRT68 top67 top68 vss rppd w=0.5u l=60u ; unit
XRT69 top68 top69 vss rppd w=0.5u l=60u ; unit
XRT70 top69 tap vss rppd w=0.5u l=60u ; unit
XRB1 tap bot1 vss rppd w=0.5u l=60u ; unit, 20 units below the tap
XRB2 bot1 bot2 vss rppd w=0.5u l=60u ; unit
XRB3 bot2 bot3 vss rppd w=0.5u l=60u ; unit
XRB4 bot3 bot4 vss rppd w=0.5u l=60u ; unit
XRB5 bot4 bot5 vss rppd w=0.5u l=60u ; unit
XRB6 bot5 bot6 vss rppd w=0.5u l=60u ; unit
XRB7 bot6 bot7 vss rppd w=0.5u l=60u ; unit
XRB8 bot7 bot8 vss rppd w=0.5u l=60u ; unit
XRB9 bot8 bot9 vss rppd w=0.5u l=60u ; unit
XRB10 bot9 bot10 vss rppd w=0.5u l=60u ; unit
XRB11 bot10 bot11 vss rppd w=0.5u l=60u ; unit
XRB12 bot11 bot12 vss rppd w=0.5u l=60u ; unit
XRB13 bot12 bot13 vss rppd w=0.5u l=60u ; unit
XRB14 bot13 bot14 vss rppd w=0.5u l=60u ; unit
XRB15 bot14 bot15 vss rppd w=0.5u l=60u ; unit
XRB16 bot15 bot16 vss rppd w=0.5u l=60u ; unit
XRB17 bot16 bot17 vss rppd w=0.5u l=60u ; unit
XRB18 bot17 bot18 vss rppd w=0.5u l=60u ; unit
XRB19 bot18 bot19 vss rppd w=0.5u l=60u ; unit
XRB20 bot19 hyst vss rppd w=0.5u l=60u ; unit

* HYSTERESIS
* XRH is in the lower leg only while ok is high. Its error moves only the
* hysteresis, so it need not be built from the unit.
XRH hyst vss vss rppd w=0.5u l=24u ; 12.5 kohm, 0.4 of a unit, about 40 mV of hysteresis at pvdd
XMHYS hyst okb vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ; on resistance small against XRH, L 0.5u for low leakage at ff_hot

* BETA MULTIPLIER
XMN1 nbias nbias vss vss sg13_lv_nmos w=2u l=2u ng=1 ; unit, weak inversion near 0.2 uA
XMN2A pbias nbias nres vss sg13_lv_nmos w=2u l=2u ng=1 ; four units give K 4
XMN2B pbias nbias nres vss sg13_lv_nmos w=2u l=2u ng=1 ; unit copy of MN1
XMN2C pbias nbias nres vss sg13_lv_nmos w=2u l=2u ng=1 ; unit copy of MN1
XMN2D pbias nbias nres vss sg13_lv_nmos w=2u l=2u ng=1 ; unit copy of MN1
XR1A nres r1 vss rppd w=0.5u l=150u ; three segments, 234 kohm for about 0.2 uA with K 4
XR1B r1 r2 vss rppd w=0.5u l=150u ; segment of R1
XR1C r2 vss vss rppd w=0.5u l=150u ; segment of R1
XMP1 nbias pbias vdd vdd sg13_lv_pmos w=2u l=4u ng=1 ; long L for output resistance at low current
XMP2 pbias pbias vdd vdd sg13_lv_pmos w=2u l=4u ng=1 ; diode, same unit as every pmos of the comparator

* START-UP
* XCS carries start up with a vdd ramp, so XMS4 holds out1 low and ok stays low
* until the bias has started. The weak XMS1 alone lets start lag the ramp.
XMS1 start vss vdd vdd sg13_lv_pmos w=0.15u l=60u ng=1 ; weak pull-up, far below what XMS2 sinks once the bias is up
XCS start vdd cap_cmim w=5u l=5u ; 37 fF couples start to the vdd ramp
XMS2 start nbias vss vss sg13_lv_nmos w=4u l=2u ng=1 ; two units of MN1, an L 0.5u device could not hold start low at ss_cold
XMS3 pbias start nbias vss sg13_lv_nmos w=0.5u l=2u ng=1 ; injects current from the pmos diode into nbias, a small push is enough
XMS4 out1 start vss vss sg13_lv_nmos w=1u l=1u ng=1 ; overpowers the load mirror at low vdd, W/L 1 because W/L 4 raised the ff_hot threshold by 17 mV

* INPUT STAGE
XMT tail nbias vss vss sg13_lv_nmos w=2u l=2u ng=1 ; unit copy of MN1, 0.2 uA tail
XMI1 load tap tail vss sg13_lv_nmos w=8u l=2u ng=1 ; wide for low Vgs at 1.08 V, area for a few mV of offset
XMI2 out1 vref tail vss sg13_lv_nmos w=8u l=2u ng=1 ; matches XMI1
XML1 load load vdd vdd sg13_lv_pmos w=2u l=4u ng=1 ; mirror diode, pmos unit
XML2 out1 load vdd vdd sg13_lv_pmos w=2u l=4u ng=1 ; matches XML1

* SECOND STAGE
* Two pmos units carry the sink current when the inputs balance, so the stage adds no systematic offset.
XMA1 out2 out1 vdd vdd sg13_lv_pmos w=2u l=4u ng=1 ; pmos unit
XMA2 out2 out1 vdd vdd sg13_lv_pmos w=2u l=4u ng=1 ; pmos unit
XMK out2 nbias vss vss sg13_lv_nmos w=2u l=2u ng=1 ; unit copy of MN1

* OUTPUT INVERTERS
XMV1N good out2 vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ; L 1u limits the crowbar current while out2 moves
XMV1P good out2 vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 ; matches the nmos
XMV2N okb good vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum-size logic
XMV2P okb good vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; twice the nmos
XMV3N ok okb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; drives the search logic
XMV3P ok okb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; twice the nmos

.ends pvdd_ok
