.subckt ota_int inp inn outp outn vcm ib vdd vss

* BIAS
XMB0 ib ib vss vss sg13_lv_nmos w=3u l=3u ng=1 ; unit mirror input for the 5 uA from ib, L 3u for matching of every copy
XMB1 pbias ib vss vss sg13_lv_nmos w=3u l=3u ng=1 ; unit copy, feeds the PMOS reference
XMB2 pbias pbias vdd vdd sg13_lv_pmos w=16u l=3u ng=2 ; PMOS reference at 5 uA
XMB3 ncas pbias vdd vdd sg13_lv_pmos w=16u l=3u ng=2 ; 5 uA into the NMOS cascode bias
XMB4 ncas ncas vss vss sg13_lv_nmos w=1u l=6u ng=1 ; long weak diode puts ncas near 0.65 V at every corner
XMB5 pcas ib vss vss sg13_lv_nmos w=3u l=3u ng=1 ; unit copy, pulls 5 uA from the PMOS cascode bias
XMB6 pcas pcas vdd vdd sg13_lv_pmos w=2.5u l=2u ng=1 ; leaves the fold sources 0.15 V at ss_cold, and the input pair 0.15 V at 0.93 V in, ff, 85 C, VDD 1.08 V

* INPUT PAIR
XM1 folda inp tail vss sg13_lv_nmos w=60u l=2.5u ng=12 ; 150 um2 for sigma(Vos) near 0.45 mV, weak inversion works down to 0.59 V input
XM2 foldb inn tail vss sg13_lv_nmos w=60u l=2.5u ng=12 ; matched to XM1
XMT tail ib vss vss sg13_lv_nmos w=12u l=3u ng=4 ; four units, 20 uA tail

* FOLDED CASCODE
* Every fold source is steered by the common-mode loop. A fixed part larger than the sink would let the
* input pair starve while reset ties the inputs to the outputs, and the amplifier then latches with both outputs low.
XMCA folda cmfb vdd vdd sg13_lv_pmos w=24u l=2u ng=6 ; three copies of XMC3, 15 uA, L 2u trades offset against the loop pole
XMCB foldb cmfb vdd vdd sg13_lv_pmos w=24u l=2u ng=6 ; matched to XMCA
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
XM5A outp firsta vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ; 26 uA, narrow so Vsg leaves room for the PMOS cascode at ff_hot
XM5B outn firstb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ; matched to XM5A
XM7A outp ib vss vss sg13_lv_nmos w=15u l=3u ng=5 ; five units, 25 uA
XM7B outn ib vss vss sg13_lv_nmos w=15u l=3u ng=5 ; matched to XM7A
XRZA firsta zeroa vss rppd w=1u l=13u ; nulling resistor, moves the Miller zero into the left half plane
XRZB firstb zerob vss rppd w=1u l=13u ; matched to XRZA
XCCA zeroa outp cap_cmim w=65u l=65u ; 6.3 pF Miller capacitor, sized for the common-mode loop that shares it
XCCB zerob outn cap_cmim w=65u l=65u ; matched to XCCA

* COMMON-MODE FEEDBACK
XRSA outp sense vss rhigh w=0.5u l=170u ; 500k sense, light against the 318k load
XRSB outn sense vss rhigh w=0.5u l=170u ; matched to XRSA
XCSA outp sense cap_cmim w=10u l=10u ; 150 fF bypass keeps the sense pole out of the loop
XCSB outn sense cap_cmim w=10u l=10u ; matched to XCSA
XMC1 cmfb sense ctail vss sg13_lv_nmos w=4u l=1u ng=1 ; modest gm holds the loop crossover below the diode pole
XMC2 cmref vcm ctail vss sg13_lv_nmos w=4u l=1u ng=1 ; matched to XMC1
XMCT ctail ib vss vss sg13_lv_nmos w=6u l=3u ng=2 ; two units, 10 uA
XMC3 cmfb cmfb vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ; diode load, low impedance keeps the loop pole high
XMC4 cmref cmref vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ; balances XMC3
.ends
