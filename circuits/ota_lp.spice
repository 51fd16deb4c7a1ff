.subckt ota_lp inp inn outp outn vcm ib vdd vss

* BIAS
XMB0 ib ib vss vss sg13_lv_nmos w=3u l=3u ng=1 ; unit mirror input for the 5 uA from ib, L 3u for matching of every copy
XMB5 pcas ib vss vss sg13_lv_nmos w=3u l=3u ng=1 ; unit copy, pulls 5 uA from the PMOS cascode bias
XMB6 pcas pcas vdd vdd sg13_lv_pmos w=1.5u l=2u ng=1 ; fold nodes sit 0.24 to 0.30 V below vdd over corners
XMB3 ncas pcas vdd vdd sg13_lv_pmos w=1.5u l=2u ng=1 ; copy of XMB6, 5 uA into the NMOS cascode bias without a reference branch of its own
XMB4 ncas ncas vss vss sg13_lv_nmos w=1u l=6u ng=1 ; long weak diode puts ncas near 0.65 V at every corner

* INPUT PAIR
XM1 folda inp tail vss sg13_lv_nmos w=60u l=2.5u ng=12 ; 150 um2 for offset, weak inversion at 5 uA keeps Vgs near 0.32 V for the 0.75 V input at ss_cold
XM2 foldb inn tail vss sg13_lv_nmos w=60u l=2.5u ng=12 ; matched to XM1
XMT tail ib vss vss sg13_lv_nmos w=6u l=3u ng=2 ; two units, 10 uA

* FOLDED CASCODE
* Every fold source is steered by the common-mode loop. A fixed part larger than the sink would let the
* input pair starve while reset ties the inputs to the outputs, and the amplifier then latches with both outputs low.
XMCA folda cmfb vdd vdd sg13_lv_pmos w=32u l=2u ng=8 ; four copies of XMC3, 10 uA, L 2u trades offset against the loop pole
XMCB foldb cmfb vdd vdd sg13_lv_pmos w=32u l=2u ng=8 ; matched to XMCA
XMPA firsta pcas folda vdd sg13_lv_pmos w=8u l=0.5u ng=2 ; cascode, wide for low Vsg at 5 uA
XMPB firstb pcas foldb vdd sg13_lv_pmos w=8u l=0.5u ng=2 ; matched to XMPA
XMNA firsta ncas sinka vss sg13_lv_nmos w=4u l=0.5u ng=1 ; cascode at 5 uA, moderate inversion
XMNB firstb ncas sinkb vss sg13_lv_nmos w=4u l=0.5u ng=1 ; matched to XMNA
XMSA1 sinka ib sinka1 vss sg13_lv_nmos w=3u l=3u ng=1 ; 2x2 units make a 5 uA sink of 36 um2 that still mirrors exactly
XMSA2 sinka1 ib vss vss sg13_lv_nmos w=3u l=3u ng=1 ; see XMSA1
XMSA3 sinka ib sinka3 vss sg13_lv_nmos w=3u l=3u ng=1 ; see XMSA1
XMSA4 sinka3 ib vss vss sg13_lv_nmos w=3u l=3u ng=1 ; see XMSA1
XMSB1 sinkb ib sinkb1 vss sg13_lv_nmos w=3u l=3u ng=1 ; matched to XMSA1
XMSB2 sinkb1 ib vss vss sg13_lv_nmos w=3u l=3u ng=1 ; matched to XMSA2
XMSB3 sinkb ib sinkb3 vss sg13_lv_nmos w=3u l=3u ng=1 ; matched to XMSA3
XMSB4 sinkb3 ib vss vss sg13_lv_nmos w=3u l=3u ng=1 ; matched to XMSA4

* OUTPUT STAGE
XM5A outp firsta vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ; 20 uA, gm 210 uS, narrow so Vsg leaves room for the PMOS cascode at ff_hot
XM5B outn firstb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ; matched to XM5A
XM7A outp ib vss vss sg13_lv_nmos w=12u l=3u ng=4 ; four units, 20 uA covers the 11 uA that one input edge pushes through C3
XM7B outn ib vss vss sg13_lv_nmos w=12u l=3u ng=4 ; matched to XM7A
XRZA firsta zeroa vss rppd w=1u l=22u ; 5.7k, above 1/gm of XM5A (4.8k at tt), puts the Miller zero in the left half plane
XRZB firstb zerob vss rppd w=1u l=22u ; matched to XRZA
XCCA zeroa outp cap_cmim w=52u l=52u ; 4 pF, differential crossover near 4 MHz and common-mode below 2 MHz in the lpf network
XCCB zerob outn cap_cmim w=52u l=52u ; matched to XCCA

* COMMON-MODE FEEDBACK
* The tail is split and the halves are joined by XRDEG, so the degeneration carries no DC current.
* The pair sources sit near 0.25 V at ss_cold and leave no room for a drop. More degeneration buys
* common-mode phase margin but raises the output CM error (12 mV at tt with 24k, 32 mV with 147k).
XRSA outp sense vss rhigh w=0.5u l=170u ; 500k sense, light against the 318k feedback resistor
XRSB outn sense vss rhigh w=0.5u l=170u ; matched to XRSA
XCSA outp sense cap_cmim w=10u l=10u ; 150 fF bypass keeps the sense pole out of the loop
XCSB outn sense cap_cmim w=10u l=10u ; matched to XCSA
XMC1 cmfb sense ctaila vss sg13_lv_nmos w=2u l=1u ng=1 ; weak inversion at 2.5 uA, still on at a 0.59 V sense level
XMC2 cmref vcm ctailb vss sg13_lv_nmos w=2u l=1u ng=1 ; matched to XMC1
XRDEG ctaila ctailb vss rhigh w=0.5u l=8u ; 24k between the split tails, lowers the sense gm without a DC drop
XMCTA1 ctaila ib ctaila1 vss sg13_lv_nmos w=3u l=3u ng=1 ; two units in series, 2.5 uA
XMCTA2 ctaila1 ib vss vss sg13_lv_nmos w=3u l=3u ng=1 ; see XMCTA1
XMCTB1 ctailb ib ctailb1 vss sg13_lv_nmos w=3u l=3u ng=1 ; matched to XMCTA1
XMCTB2 ctailb1 ib vss vss sg13_lv_nmos w=3u l=3u ng=1 ; matched to XMCTA2
XMC3 cmfb cmfb vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ; diode at 2.5 uA, the unit that the fold sources copy
XMC4 cmref cmref vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ; balances XMC3
.ends
