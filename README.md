# Dogla

Dogla is the error-correcting loop filter and half-bridge driver for the class-D receiver output of a hearing-aid and earbud chip, in the IHP SG13G2 kit. It takes a 768 kHz PWM stream at 1.2 V logic level and drives a 32 Ω receiver through a 10 µH coil from one half-bridge on a 3.0 to 3.6 V rail. A continuous-time loop subtracts the half-bridge output from a rail-level copy of the input and moves the output edges until both carry the same area, so rail ripple and power-device mismatch are pushed out of the audio band with half the power devices of an H-bridge.

The loop filter is a double integrator beside a first-order low-pass, with K1 = K2·p², K2 = 1 and p = 2π·50 kHz, so that the second-order term of the filter's transition response cancels. The three RC products are trimmed at start-up by a 5-bit search that ramps the first integrator for one clock period and compares the ramp against a fraction of the reference.

```
 pwm_in ─► lvl_shift ─► in_replica ─► x, xb (0..pvdd)
 x, xb, mid, out, pvdd ─► sum_net A ─► integ1 (int1_core) ─► integ2 ─ v2 ─┐
 x, xb, mid, out, pvdd ─► sum_net B ─► lpf (ota_lp) ─────────────── v3 ─┴─► cmp_ct ─► lvl_shift ─► gate_drv ─► hbridge ─► out
 cal_sar.sv ─► code[4:0] to the banks of integ1, integ2 and lpf;  en ─► lvl_shift ─► gate_drv, runb ─► summing-network shunts
 out ─► 10 µH (Q 20 at 768 kHz) ─► 32 Ω ─► mid
```

## Results

RESULTS_TABLE

## Use

| command | what it does |
| --- | --- |
| `make typ` | the whole loop at the typical corner, with the start-up search, printing its figures |
| `make test` | the measurement unit tests, then `signoff run signoff/dogla.toml` |
| `make sim BENCH=cal CORNER=ss_cold` | one bench at one corner while designing |

The project needs ngspice 45 with the XSPICE code models and d_cosim, Icarus Verilog 13 built with libvvp, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, scipy, matplotlib and pytest, and `signoff`, the project's sign-off tool. The last line of `signoff run` gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints.

## Layout of the repository

| folder | contents |
| --- | --- |
| `circuits/` | one subcircuit per leaf cell, and the levels `integ1`, `integ2`, `lpf`, `loop_filter` and `dogla` |
| `rtl/` | `cal_sar.sv`, the start-up search |
| `benches/` | plain ngspice decks, one per bench |
| `dogla/` | the PWM stimulus generator and the measurements behind the benches |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the review table and the notes on design failures |
