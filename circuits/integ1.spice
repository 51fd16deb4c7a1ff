.subckt integ1 sp sn outp outn vcm ib rst b0 b1 b2 b3 b4 vdd vss
XCORE sp sn outp outn vcm ib rst b0 b1 b2 b3 b4 vdd vss int1_core
Cwp outp vss 5f ; estimated wire load
Cwn outn vss 5f ; estimated wire load
.ends
