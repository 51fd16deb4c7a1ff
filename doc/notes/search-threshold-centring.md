# Time constants after the search sat below the target at every corner

After the search, every time constant came out short of the target 1/(2π·50 kHz) = 3.183 µs at all three corners, and the worst at ss_cold lay just past the ±4 % of the tau row. The figures below are from the cal bench with the 10 ns maximum step of `sim-newton-runaway.md` (`signoff sim`, schematic, extracted int1_core).

| corner | code | τ1 | τ2 | τ3 |
| --- | --- | --- | --- | --- |
| tt | 15 | -1.38 % | -1.36 % | -1.41 % |
| ss_cold | 4 | -2.65 % | -4.05 % | -3.12 % |
| ff_hot | 28 | -1.96 % | -0.93 % | -1.57 % |

Over the nominal run and the eight samples at ss_cold, τ1 ended between -2.65 and -0.34 %, one LSB of 2.3 % wide, and the worst of the three stages between -4.05 and -1.49 %.

## Cause

The threshold divider was drawn so that the ramp at the target, taken over one plus half an LSB, sits at tp - tn. A code is kept while its ramp stays above that level, so τ1 should end within half an LSB on either side of the target. Two effects move the window down:

- The ramp that the comparator reads in the hold gives a time constant above the τ1 of the running loop, by 1.7 % at ss_cold, 1.1 % at tt and 0.6 % at ff_hot at the middle code (tau_uncal against fixed_tau1 in the same runs). The search therefore stops one step early whenever τ1 lies in the top part of the window.
- τ2 and τ3 sit up to 2.6 % below τ1 at the low codes of ss_cold, where the extra units of integ2 and lpf (`integ1-bandwidth-tau.md`) no longer match OTA1's bandwidth term.

Together they put the worst stage 1.5 to 4 % below the target at ss_cold.

## Fix

- The divider now sets tp - tn to 0.7989 of vref instead of 0.8107, 1.5 % lower, so the window of τ1 moves up by 1.5 %. XRta grows from 148 to 177 µm and XRtb shrinks from 1995 to 1966 µm, which keeps the total and with it tn.
- The higher window would have moved every code up by one, to 29 at ff_hot, two codes from the top. cap_trim therefore takes one fixed unit more (41, 7.0 pF), which brings the codes back to where they were. The drawn core takes the unit in the same common-centroid array, at the same cell size.

| corner | code | τ1 | τ2 | τ3 |
| --- | --- | --- | --- | --- |
| tt | 15 | +0.21 % | +0.33 % | +0.08 % |
| ss_cold | 4 | -0.73 % | -2.04 % | -1.30 % |
| ff_hot | 28 | -0.65 % | +0.45 % | -0.34 % |

In a run of the eight ss_cold samples the worst stage lies between -2.89 and +1.37 % (samples 1 to 8: -1.00, -1.49, -1.20, -1.76, +1.37, -1.23, -2.89 and -1.84 %), at codes 4 and 5, against -3.94 to -1.49 % before.

`signoff run signoff/int1_core.toml` on the drawn core with 41 units ends in SIGNOFF PASS (DRC, LVS, extraction and core_ac).
