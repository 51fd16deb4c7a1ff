# Trim code near the bottom of its range at ss_cold

The plan expected the integrating capacitors to be smallest at ss_cold and the trim codes to span 4 to 29. In the kit, the wcs corner makes both rppd and cap_cmim about 10 % larger, so the RC product is largest at ss_cold. With 44 fixed units the search ended at code 2 at ss_cold, 12 at tt and 25 at ff_hot (cal testbench, schematic, scratch copies of the generated decks), out of 31.

## Fixed part

The RC product at a given code spans a factor of 1.50 from ss_cold to ff_hot, so the codes found span 23 for any fixed part, and the fixed part only places that span inside the bank. We cut the fixed part of cap_trim from 44 to 42 units of the bank's 10.6 µm by 10.6 µm cap_cmim (about 170 fF each), so every capacitor stays one unit of one size for the common-centroid array. The fixed part is now 7.1 pF.

| run (cal testbench, schematic, `signoff sim`) | code | distance to the nearer end |
| --- | --- | --- |
| tt | 14 | 14 |
| ss_cold | 4 | 4 |

## LSB at ss_cold

The LSB is one unit over the whole capacitance that the search needs, which at ss_cold is about 46 units whatever the fixed part, so it stays at 2.2 %, a little over the 2.0 % of the plan. A smaller unit would lower it but widen the span in codes. With a 2.0 % LSB the span is 25 codes and leaves no code to spare for mismatch beyond the 3 at each end, so we keep the 10.6 µm unit.
