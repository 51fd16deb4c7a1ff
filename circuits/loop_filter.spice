.subckt loop_filter x xb mid out clk rst_n vref q en en_hv cal_done cal_limit vdd pvdd vss

* REFERENCES
Xbias vdd vss ib1 ib2 ib3 ib4 bias
XRvt vdd vcm vss rppd w=2u l=2000u   ; 0.45 of the vcm divider, 2 uA in all
XRvb vcm vss vss rppd w=2u l=2444u   ; 0.55 of the divider, sets vcm = 0.55 vdd
XCvcm vcm vss cap_cmim w=30u l=30u   ; 1.35 pF keeps CMFB kicks off vcm
XRta vref tp  vss rppd w=2u l=148u    ; threshold divider, tp - tn = 0.8107 vref
XRtb tp   tn  vss rppd w=2u l=1995u   ; ramp at the target over 1 + half an LSB
XRtc tn   vss vss rppd w=2u l=318u    ; keeps tn near 0.08 V

* SUMMING NETWORKS
Xsuma x xb mid out pvdd spa sna cal drive runb vref vdd vss sum_net
Xsumb x xb mid out pvdd spb snb cal vss runb vss vdd vss sum_net

* FILTER STAGES
Xint1 spa sna v1p v1n vcm ib1 short1 c0 c1 c2 c3 c4 vdd vss integ1
Xint2 v1p v1n v2p v2n vcm ib2 short23 c0 c1 c2 c3 c4 vdd vss integ2
Xlpf spb snb v3p v3n vcm ib3 short23 c0 c1 c2 c3 c4 vdd vss lpf
Xcmp v2p v2n v3p v3n short23 q qb ib4 vdd vss cmp_ct

* ENABLE SHIFTER
* Its complement output holds the summing-network shunts on while vdd is absent.
Xlsen en en_hv runb vdd pvdd vss lvl_shift

* CALIBRATION COMPARATOR
* Its clock runs only in the first half of the hold period of a trial, and the logic
* takes its answer at the falling clk edge. Clocked while integrator 1 is shorted, its
* sampling network pushed the shorted outputs below vss at every decision. drive is an
* input of the gate, so the comparator's swap delay starts only once the ramp has stopped.
Xclkinv clk_n clk_buf vdd vss sg13g2_inv_1
Xclkgate cmp_clk clk_n drive en short1 vdd vss sg13g2_nor4_1
Xccmp v1p v1n tp tn cmp_clk cmp_q vdd vss cal_cmp

* SEARCH LOGIC
* The logic runs in Icarus through d_cosim. Kit buffers stand between the
* bridges and every analog node, so no bridge drives a switch gate.
Xbclk clk_buf clk vdd vss sg13g2_buf_1
Xbrst rst_buf rst_n vdd vss sg13g2_buf_1
Xbcmp cmp_buf cmp_q vdd vss sg13g2_buf_1
Aadc [clk_buf rst_buf cmp_buf] [dclk drst dcmp] dogla_to_logic
Alogic [dclk drst dcmp] [dc4 dc3 dc2 dc1 dc0 dshort1 dshort23 dcal ddrive den ddone dlimit] dogla_cal_sar
Adac [dc4 dc3 dc2 dc1 dc0 dshort1 dshort23 dcal ddrive den ddone dlimit]
+ [lc4 lc3 lc2 lc1 lc0 lshort1 lshort23 lcal ldrive len ldone llimit] dogla_to_analog
Xbc4 c4 lc4 vdd vss sg13g2_buf_2   ; six bank switches on each code line
Xbc3 c3 lc3 vdd vss sg13g2_buf_2
Xbc2 c2 lc2 vdd vss sg13g2_buf_2
Xbc1 c1 lc1 vdd vss sg13g2_buf_2
Xbc0 c0 lc0 vdd vss sg13g2_buf_2
Xbs1 short1 lshort1 vdd vss sg13g2_buf_1
Xbs23 short23 lshort23 vdd vss sg13g2_buf_1
Xbcal cal lcal vdd vss sg13g2_buf_2   ; twelve series switches
Xbdrv drive ldrive vdd vss sg13g2_buf_1
Xben en len vdd vss sg13g2_buf_1
Xbdone cal_done ldone vdd vss sg13g2_buf_1
Xblimit cal_limit llimit vdd vss sg13g2_buf_1

* DECOUPLING
XCdec1 vdd vss cap_cmim w=70u l=70u   ; 7.4 pF across vdd against the comparator edges
XCdec2 vdd vss cap_cmim w=70u l=70u   ; second half of 15 pF

* WIRE LOADS
Cwv1p v1p vss 10f   ; estimated wire load
Cwv1n v1n vss 10f   ; estimated wire load
Cwq q vss 5f        ; estimated wire load

.ends loop_filter

.model dogla_cal_sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_sar.vvp"]
* One threshold for both levels: a band between them reads as unknown, and the
* fast edge of a kit buffer then clocks the logic twice.
.model dogla_to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model dogla_to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
