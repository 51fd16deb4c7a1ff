# Integrator 1 runs long by its noise gain over OTA1's bandwidth

At one fixed code, τ1 came out 5 to 7 % above τ2, although both stages use the same unit resistor, the same cap_trim and the same OTA. The search trims every stage with one code, so it cannot remove a gap between them.

## Cause

We first suspected the T-switch in front of each input resistor of sum_net, which only integrator 1 carries. Its PMOS is not the cause. The cal bench measures it in the running loop at 0.12 to 0.30 % of R (0.4 to 1 kΩ), ten times too small.

The gap is OTA1's finite unity-gain bandwidth ωu acting on the conductance of the summing node. For an integrator whose OTA gain is ωu/s, the summing node does not stay at zero but carries the capacitor current divided by C·ωu. Every other resistor on that node (the two other inputs, Rcm) draws current from it, which behaves like an extra capacitance N/(R·ωu) beside C:

τ_eff = R·C·(1 + N/(ωu·R·C))

N is the noise gain, R times the total conductance of the node. Integrator 1 has N = 3 + R/Rcm = 5.82, integrator 2 has N = 1. With ωu·τ near 75 to 140 this gives 4 to 8 % on τ1 and about 1 % on τ2.

| run (scratch copies of the cal deck, filter stages alone, code 16) | τ1/τ2 |
| --- | --- |
| ss_cold | 1.066 |
| tt | 1.057 |
| ff_hot | 1.052 |
| ss_cold, OTA Miller capacitors halved (ωu about twice) | 1.030 |

Halving the Miller capacitance halved the excess, which the T-switch or a parasitic capacitance would not do. The same term, with N = 6.82 and ota_lp's own ωu, moves τ3.

The search ramp carries the term too, with N = 4.82 (two Rcal branches and Rcm). OTA1 also lags the ramp by about 35 ns, which the ramp recovers in the hold, so the held ramp is what the search and the cal bench read (see `cal_cmp-sampling-instant.md`).

## What we changed and what is left

The resistor network cannot lower N. A T-network or any other passive split of the input resistors gives N = 3·(1 + Ra/Rsh), which is the same 5.82 once the summing level is kept at 0.26 of pvdd. ota_int is frozen, so ωu stays.

The gap is a fixed ratio over corners (1.052 to 1.066), so we take it out structurally. The search trims τ1, so integrators 2 and 3 get three bank units more than integrator 1 on each side, as plain unit capacitors beside their cap_trim in `integ2` and `lpf`. Three units are 5.1 % of the 59 at the middle code, 6.4 % at a low code (ss_cold) and 4.4 % at a high one (ff_hot), which follows the measured gap. integ1 keeps the same cap_trim as the drawn core. The cal bench prints the gaps at code 16 as `fixed_tau2_gap_pct` and `fixed_tau3_gap_pct` at every corner, and the results of the sign-off run are in the README.

In the cal bench at tt with three extra units in both stages, the gap of τ2 at code 16 was -0.26 % and that of τ3 -4.3 %, with τ1 -1.2 % and τ3 -4.4 % from the target after the search (`signoff sim`, schematic, extracted core). ota_lp's own bandwidth is far higher than OTA1's, so τ3 should need about 6 %, and the cause of the further 3 % in the transient fit of τ3 (its `fixed_k2` reads 0.956 against 0.972 from ota3_ac) is not found. The low-pass stage therefore takes five extra units. With the gaps read from the cal bench's tones, -1.4 to -2.1 % for τ2 at code 16, integ2 now takes four (`tau-ff-lowvdd.md`).
