# Time constants after the search sat below the target at every corner

After the search, the cal bench's fit put every time constant short of the target 1/(2π·50 kHz) = 3.183 µs at all three corners, and the worst at ss_cold just past the ±4 % of the tau row. The runs were the cal bench with the 10 ns maximum step of `sim-newton-runaway.md` (`signoff sim`, schematic, extracted int1_core), and the searches ended at codes 15 at tt, 4 at ss_cold and 28 at ff_hot. The time-constant figures of these runs are withdrawn: the cal fit read τ1 low.

## Cause

The threshold divider was drawn so that the ramp at the target, taken over one plus half an LSB, sits at tp - tn. A code is kept while its ramp stays above that level, so τ1 should end within half an LSB on either side of the target. Two effects move the window down:

- The ramp that the comparator reads in the hold gives a time constant above the τ1 of the running loop, by 1.7 % at ss_cold, 1.1 % at tt and 0.6 % at ff_hot at the middle code (tau_uncal against fixed_tau1 in the same runs). The search therefore stops one step early whenever τ1 lies in the top part of the window.
- τ2 and τ3 sit up to 2.6 % below τ1 at the low codes of ss_cold, where the extra units of integ2 and lpf (`integ1-bandwidth-tau.md`) no longer match OTA1's bandwidth term.

Together they put the worst stage 1.5 to 4 % below the target at ss_cold.

## Fix

- The divider now sets tp - tn to 0.7989 of vref instead of 0.8107, 1.5 % lower, so the window of τ1 moves up by 1.5 %. XRta grows from 148 to 177 µm and XRtb shrinks from 1995 to 1966 µm, which keeps the total and with it tn.
- The higher window would have moved every code up by one, to 29 at ff_hot, two codes from the top. cap_trim therefore takes one fixed unit more (41, 7.0 pF), which brings the codes back to where they were. The drawn core takes the unit in the same common-centroid array, at the same cell size.

The searches then ended at codes 15, 4 and 28, and at codes 4 and 5 over the eight ss_cold samples. The time-constant figures of these runs are withdrawn: the cal fit read τ1 low, so the shift of -1.5 % rests on figures that are not valid.

`signoff run signoff/int1_core.toml` on the drawn core with 41 units ends in SIGNOFF PASS (DRC, LVS, extraction and core_ac).

## Withdrawn

The shift rested on the step fits, which read τ1 low. With the cal bench's tones, the searches with the shift ended about one code above the code nearest the target, so the divider is back at 0.8107 of vref (XRta 148 µm, XRtb 1995 µm), and the 41 fixed units stay (`tau-ff-lowvdd.md`).

