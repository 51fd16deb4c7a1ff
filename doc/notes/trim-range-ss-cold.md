# Trim code near the bottom of its range at ss_cold

The plan expected the integrating capacitors to be smallest at ss_cold and the trim codes to span 4 to 29. In the kit, the wcs corner makes both rppd and cap_cmim about 10 % larger, so the RC product is largest at ss_cold. With 44 fixed units the search ended at code 2 at ss_cold, 12 at tt and 25 at ff_hot (cal testbench, schematic, scratch copies of the generated decks), out of 31.

## Fixed part

The RC product at a given code spans a factor of 1.50 from ss_cold to ff_hot, so the codes found span 23 for any fixed part, and the fixed part only places that span inside the bank. Every capacitor stays one unit of one size for the common-centroid array, so the fixed part moves in whole units of the bank's 10.6 µm by 10.6 µm cap_cmim (about 170 fF each).

- With 42 units the sign-off run on a clean clone ended at code 13 at tt, 3 at ss_cold and 26 at ff_hot, but mismatch samples 6 and 7 at ss_cold ended at code 2, and so did the crossing with ff devices, wcs passives and 85 C (`doc/crossings.md`).
- We cut the fixed part to 40 units (6.8 pF). One unit moves the code by one step, because the search trims the same total capacitance.
- The fixed part later took one unit back (41 units, 7.0 pF), together with a 1.5 % lower search threshold that moves every code up by about one (`search-threshold-centring.md`).

| run (cal testbench, schematic, first integrator core extracted) | code | distance to the nearer end |
| --- | --- | --- |
| tt (`build/work/trim40-cal-ttff`) | 15 | 15 |
| ff_hot (`build/work/trim40-cal-ttff`) | 28 | 3 |
| ss_cold, samples 1, 2, 4, 5, 6, 8 (`build/work/trim40-cal-sscold-2`) | 5, 4, 7, 4, 4, 4 | 4 to 7 |
| ff_hot_slowpassives crossing (`build/work/trim40-cal-crossings`) | 4 | 4 |

The ss_cold nominal run and samples 3 and 7 of that run stopped on "timestep too small" during the search (20.42, 9.31 and 12.61 µs), as did the ss_cold_hivdd crossing (9.31 µs), so they gave no code. The top end at ff_hot keeps exactly the three codes to spare, and the crossing with ss devices and bcs passives, which ended at code 27 with 42 units, would move to about 29, two codes from the top. Its rerun stopped at 16.50 µs in the search (`build/work/trim40-cal-fastpassives`), so it gave no code.

With 41 units and the lower threshold, the crossing runs of e34cd46 (`make crossing_benches`, `doc/crossings.md`) ended at code 5 at ss_cold_hivdd, 28 at ff_hot_lowvdd, 29 at ss_cold_fastpassives and 4 at ff_hot_slowpassives. ss_cold_fastpassives keeps two codes to the top, as predicted.

The 5-bit bank holds the ss_cold to ff_hot span of 23 codes with three to spare at each end, but not the wider span of the passive crossings together with mismatch. A sixth bit or a smaller spread of the RC product would be needed for those.

## LSB at ss_cold

The LSB is one unit over the whole capacitance that the search needs, which at ss_cold is about 46 units whatever the fixed part, so it stays at 2.2 %, a little over the 2.0 % of the plan. A smaller unit would lower it but widen the span in codes. With a 2.0 % LSB the span is 25 codes and leaves no code to spare for mismatch beyond the 3 at each end, so we keep the 10.6 µm unit.
