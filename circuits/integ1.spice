.subckt integ1 sp sn outp outn vcm ib rst b0 b1 b2 b3 b4 vdd vss
XCORE sp sn outp outn vcm ib rst b0 b1 b2 b3 b4 vdd vss int1_core
.ends
