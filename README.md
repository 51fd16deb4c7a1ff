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

## Blocks

| cell | ports | function |
| --- | --- | --- |
| bias | vdd vss ib1 ib2 ib3 ib4 | constant-gm reference on rppd with start-up, 5 µA out of each output |
| ota_int | inp inn outp outn vcm ib vdd vss | two-stage Miller fully differential OTA with continuous-time CMFB, both integrators |
| cap_trim | top bot b0 b1 b2 b3 b4 vdd vss | 7.5 pF fixed cap_cmim plus a binary bank of 170 fF units behind lv switches |
| int1_core | sp sn outp outn vcm ib rst b0 b1 b2 b3 b4 vdd vss | ota_int, both cap_trim sides and the reset switches of the first integrator |
| ota_lp | inp inn outp outn vcm ib vdd vss | single-stage folded-cascode fully differential OTA of the summing low-pass, CMFB on two degenerated sense pairs that draw no current from the outputs |
| cmp_ct | ap an bp bn rst q qb ib vdd vss | continuous-time comparator summing v2 and v3 on two matched pairs, with an output latch held at q low while rst is high |
| cal_cmp | ap an tp tn clk q vdd vss | clocked comparator of the search, switched-capacitor subtraction into a latch |
| sum_net | x xb mid out pvdd sp sn cal drive runb vref vdd vss | rppd summing network with T-switches, Rcm and its vdd/vss foot, and the Rcal branches |
| lvl_shift | in out outb vdd pvdd vss | cross-coupled hv level shifter that defaults to out low while vdd is absent |
| gate_drv | in en gp gn pvdd vss | break-before-make dead time and tapered hv drivers, both devices off unless en |
| hbridge | gp gn out pvdd vss | sg13_hv PMOS and NMOS power devices |
| in_replica | in x xb pvdd vss | small hv inverters that make x and xb on the rail |

`sum_net` has two ports more than the plan. `drive` switches the calibration current on for one clock period, and `runb` comes from the pvdd side of the enable shifter and holds the T-switch shunts on whenever the loop is not running, also while vdd is absent. The levels `integ1`, `integ2`, `lpf`, `loop_filter` and `dogla` contain no devices of their own apart from the resistors, switches and capacitors of integ2 and lpf, the vcm and threshold dividers, decoupling, the kit buffers around the logic, and estimated wire loads.

`ota_lp` is a single-stage folded cascode, as the specification asks. R3f stays equal to R and K2 = gm/(gm + Gin) is accepted at about 0.97 with gm of 0.75 to 1.08 mS, while the pole stays within 0.25 % of R3f·C3 because the output conductance is below 1 µS (`doc/notes/ota_lp-single-stage.md`). The OTA draws about 129 µA at tt. The two-stage version of the first cut is described in `doc/notes/ota_lp-loop-gain.md`.

The search logic `rtl/cal_sar.sv` runs in every transient through ngspice's d_cosim with Icarus. Kit buffers (sg13g2_buf_1, sg13g2_buf_2) stand between the bridges and every analog node, and the calibration comparator's clock is gated by a kit NOR4 with drive, short1 and en, so that it fires only in the hold period of a trial. cmp_ct is held with q low by short23 until the loop runs, because both integrators in front of it are shorted during the search.

## Results

All figures below come from one `signoff run` of `.ci/run` on a clean clone, on the schematic (no layout is extracted yet). A dash means that the run at that corner stopped before the figure was measured. Rows that are not met stand in `signoff/pending`.

| row | figure | limit | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| main_tt | loop gain error at 10 kHz, modulation 0.8 | ±0.5 dB | -0.03 dB | (-0.09 dB) | - |
| no_skip | skipped pulses over 130 µs | 0 | 0 | 0 | - |
| idd | VDD current over the window | 0.8 mA | 0.437 mA | (0.279 mA) | - |
| | summing-node level over the window | 0.75 to 0.95 V | 0.80 to 0.90 V | 0.71 to 0.83 V | - |
| psrr | 20 kHz ripple rejection, zero input | 26 dB | 36.7 dB | 28.6 dB | - |
| tau | worst time-constant error after the search | ±4 % | - | -4.73 % | - |
| tau_uncal | error at the middle code (first ramp) | reported | - | +26.5 % | - |
| offset_mc | load offset, 8 mismatch samples | ±15 mV | | -5.8 to -18.6 mV (6 of 8) | |
| ota1_gain | OTA1 open-loop gain | 60 dB | 86.3 dB | 88.3 dB | 80.3 dB |
| ota1_pm, ota1_cm_pm | OTA1 differential and CM phase margin | 45° | 72.9°, 62.0° | 77.7°, 67.3° | 70.1°, 58.0° |
| ota2_pm, ota2_cm_pm | OTA2 differential and CM phase margin | 45° | 72.2°, 63.0° | 78.3°, 68.5° | 67.7°, 58.9° |
| ota3_pm, ota3_cm_pm | low-pass OTA differential and CM phase margin | 45° | 83.6°, 67.2° | 89.1°, 74.4° | 79.6°, 60.0° |
| bias_startup | bias start-up on a 10 µs ramp | 10 µs | 0.83 µs | 0.08 µs | 1.39 µs |
| noise | audio-band output noise, estimate from .noise | reported | 70.6 µV | 65.9 µV | 77.4 µV |
| nopower_lv | lv switch nodes with pvdd up and vdd absent | 1.65 V | 10 mV | 8 mV | 13 mV |
| nopower_load | load current with vdd absent | 1 mA | 10 µA | 9 µA | 12 µA |

Figures in parentheses are printed by the loop bench at a corner where the specification sets no limit on them. The search finished 26.2 µs after power-up at tt and at ss_cold. The noise figure is the input-referred noise of the first summing network and integrator, with the second integrator as load, integrated from 20 Hz to 20 kHz and scaled by the coil and receiver divider. It is an estimate from `.noise`, because ngspice has no periodic noise analysis and its devices are silent in transient.

## Run times

ngspice runs at reltol 1e-4 with gear integration, since looser settings stopped on "timestep too small" (`doc/notes/sim-timestep-reltol.md`). A whole-loop run is therefore slow. The loop bench at tt took 55 minutes of wall time and 50 CPU-minutes with `signoff sim`, while the machine was also running CI, far over the 9 CPU-minutes that the plan allows. The last run of `.ci/run` on a clean clone ended in SIGNOFF OPEN after 2750 s (46 minutes) of wall time on 8 cores, against the 30 minutes that the project aims at.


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
