# ota_lp: DC loop gain too low in the summing low-pass (replaced)

The two-stage version described here has been replaced by a single-stage folded cascode (`ota_lp-single-stage.md`). The gain loss is now accepted as K2 = gm/(gm + Gin) with R3f equal to R, because a single stage lowers K2 but leaves the pole alone as long as its output conductance is low. Raising R3f to restore K2 would have lengthened τ3 as well. The rest of this note records the two-stage design and its figures, which no longer describe the cell.

## What was seen

The single-stage ota_lp of the first cut, with about 240 uS of transconductance, left the lpf stage with a DC loop gain of 13.4 dB at ff_hot, 16.6 dB at tt and 19.1 dB at ss_cold (ota3_ac, 1 Hz). The stage gain K2 fell short of R3f/R by about 1/(1 + T), which is 18 % at ff_hot and 13 % at tt, and the cancellation K1 = K2 p^2 was lost.

## Cause

The single stage has about 240 uS of input transconductance and drives R3f (318k) to the virtual ground, so its open-loop gain is near 37 dB. At DC the feedback fraction in the low-pass is only 55k/(55k + 318k), which leaves less than 20 dB of loop gain.

## Fix

ota_lp became a two-stage Miller OTA with continuous-time CMFB, sized for its own load rather than copied from ota_int:

- folded-cascode first stage with the same 150 um2 NMOS pair, now at 5 uA a side (10 uA tail, 10 uA fold sources, 5 uA sinks)
- PMOS common-source output stage at 20 uA a side, enough for the 11 uA that one input edge pushes through C3
- 4 pF Miller capacitors with 5.7k nulling resistors
- CMFB with a split 2 x 2.5 uA tail whose halves are joined by 24k of rhigh, which lowers the common-mode crossover below 2 MHz without taking headroom from the 0.25 V pair sources at ss_cold
- the NMOS cascode bias is fed from a copy of the PMOS cascode diode, so the separate 5 uA reference branch is gone

The lpf stage then had more than 60 dB of DC loop gain, and K2 is within 0.1 % of R3f/R at every corner. The figures below were printed by `benches/ota3_ac.sp` through `signoff sim signoff/dogla.toml ota3_ac --corner CORNER`.

| corner | loop_gain_db | k2 | pm_deg | cm_pm_deg |
|---|---|---|---|---|
| tt | 68.1 | 0.9996 | 83.6 | 67.2 |
| ss_cold | 70.1 | 0.9997 | 89.1 | 74.4 |
| ff_hot | 60.3 | 0.9990 | 79.6 | 60.0 |

The differential loop crosses unity at 3.5 to 4 MHz and the common-mode loop at 1.3 to 1.8 MHz. From a supply ramp, the OTA draws 77 uA from vdd at tt (75 uA at ss_cold, 79 uA at ff_hot), plus the 5 uA that enters `ib`.

## Remaining points

- The output common mode sits above vcm by 11 mV at tt, 16 mV at ss_cold and 8 mV at ff_hot. This comes from the systematic current error of the fold mirrors, divided by the degenerated CMFB transconductance. More degeneration would buy common-mode phase margin at the cost of a larger error (32 mV at tt with 147k).
- A start-up with reset held for 20 us and then released settled to the normal operating point at ss_cold and ff_hot without latching. This was checked in a scratch deck and is not part of a bench.
