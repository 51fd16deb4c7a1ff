.subckt ota_lp inp inn outp outn vcm ib vdd vss

* BIAS
XMB0 ib ib vss vss sg13_lv_nmos w=3u l=3u ng=1 ; unit mirror input for the 5 uA from ib, L 3u for matching of every copy
XMB5 pcas ib pcasm vss sg13_lv_nmos w=3u l=3u ng=1 ; two units in series, pulls 2.5 uA from the PMOS cascode bias
XMB7 pcasm ib vss vss sg13_lv_nmos w=3u l=3u ng=1 ; see XMB5
XMB6 pcas pcas vdd vdd sg13_lv_pmos w=1.5u l=2u ng=1 ; fold nodes sit 0.16 to 0.25 V below vdd, so the pair keeps 0.15 V of drain headroom at a 0.88 V input on 1.08 V
XMB3 ncas pcas vdd vdd sg13_lv_pmos w=1.5u l=2u ng=1 ; copy of XMB6, 2.5 uA into the NMOS cascode bias
XMB4 ncas ncas vss vss sg13_lv_nmos w=0.5u l=6u ng=1 ; long weak diode puts ncas near 0.65 V at every corner

* INPUT PAIR
XM1 folda inp tail vss sg13_lv_nmos w=200u l=1u ng=20 ; 40 uA near weak inversion, gm 0.75 to 1.1 mS over corners; L 1u halves the gds that robs the fold node
XM2 foldb inn tail vss sg13_lv_nmos w=200u l=1u ng=20 ; matched to XM1
XMT tail ib vss vss sg13_lv_nmos w=48u l=3u ng=16 ; sixteen units, 80 uA

* FOLDED CASCODE
* Every fold source is steered by the common-mode loop. A fixed part larger than the sink would let the
* outputs run to a rail with the input pair starved, which reset turns into a latch.
XMCA folda cmfb vdd vdd sg13_lv_pmos w=46u l=1u ng=23 ; 11.5 times XMC3 in 2u fingers, 57 uA, the half unit makes up for the stacked sense tails running 8 % light
XMCB foldb cmfb vdd vdd sg13_lv_pmos w=46u l=1u ng=23 ; matched to XMCA
XMPA outn pcas folda vdd sg13_lv_pmos w=72u l=1u ng=18 ; cascode at 15 uA, wide for low Vsg
XMPB outp pcas foldb vdd sg13_lv_pmos w=72u l=1u ng=18 ; matched to XMPA
XMNA outn ncas sinka vss sg13_lv_nmos w=24u l=1u ng=6 ; cascode at 15 uA, moderate inversion
XMNB outp ncas sinkb vss sg13_lv_nmos w=24u l=1u ng=6 ; matched to XMNA
XMSA sinka ib vss vss sg13_lv_nmos w=9u l=3u ng=3 ; three units, 15 uA sinks the 10 uA of one input edge with margin
XMSB sinkb ib vss vss sg13_lv_nmos w=9u l=3u ng=3 ; matched to XMSA

* OUTPUT LOAD
XCLA outp vss cap_cmim w=36u l=36u ; 2 pF sets the differential crossover below the fold-node pole
XCLB outn vss cap_cmim w=36u l=36u ; matched to XCLA

* COMMON-MODE FEEDBACK
* Two degenerated pairs compare each output with vcm, so the sense draws no current from the outputs.
* The vcm halves feed the diode that the fold sources copy, which gives the loop its sign.
XMSA1 cmref outp sa1 vss sg13_lv_nmos w=4u l=1u ng=1 ; sense of outp at 2.5 uA
XMSA2 cmfb vcm sa2 vss sg13_lv_nmos w=4u l=1u ng=1 ; matched to XMSA1
XRDA sa1 sa2 vss rhigh w=0.5u l=50u ; 150k between the split tails sets the loop crossover and widens the linear range
XMSB1 cmref outn sb1 vss sg13_lv_nmos w=4u l=1u ng=1 ; sense of outn, matched to XMSA1
XMSB2 cmfb vcm sb2 vss sg13_lv_nmos w=4u l=1u ng=1 ; matched to XMSA1
XRDB sb1 sb2 vss rhigh w=0.5u l=50u ; matched to XRDA
XMTA1 sa1 ib sa1m vss sg13_lv_nmos w=3u l=3u ng=1 ; two units in series, 2.5 uA
XMTA2 sa1m ib vss vss sg13_lv_nmos w=3u l=3u ng=1 ; see XMTA1
XMTA3 sa2 ib sa2m vss sg13_lv_nmos w=3u l=3u ng=1 ; see XMTA1
XMTA4 sa2m ib vss vss sg13_lv_nmos w=3u l=3u ng=1 ; see XMTA1
XMTB1 sb1 ib sb1m vss sg13_lv_nmos w=3u l=3u ng=1 ; see XMTA1
XMTB2 sb1m ib vss vss sg13_lv_nmos w=3u l=3u ng=1 ; see XMTA1
XMTB3 sb2 ib sb2m vss sg13_lv_nmos w=3u l=3u ng=1 ; see XMTA1
XMTB4 sb2m ib vss vss sg13_lv_nmos w=3u l=3u ng=1 ; see XMTA1
* The diodes sit under a replica of the fold cascode, so they see the 0.2 V of the fold sources
* and the copies stay exact. A plain diode left the outputs 40 to 50 mV below vcm.
XMC3 cmfbd cmfb vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ; diode at 5 uA in 2u fingers, the unit that the fold sources copy
XMR3 cmfb pcas cmfbd vdd sg13_lv_pmos w=24u l=1u ng=6 ; replica of XMPA at a third of its current
XMC4 cmrefd cmref vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ; balances XMC3
XMR4 cmref pcas cmrefd vdd sg13_lv_pmos w=24u l=1u ng=6 ; balances XMR3
.ends
