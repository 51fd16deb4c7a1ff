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
| cap_trim | top bot b0 b1 b2 b3 b4 vdd vss | 41 fixed units (7.0 pF) plus a binary bank of 31 units behind lv switches, all one 170 fF cap_cmim |
| int1_core | sp sn outp outn vcm ib rst b0 b1 b2 b3 b4 vdd vss | ota_int, both cap_trim sides and the reset switches of the first integrator |
| ota_lp | inp inn outp outn vcm ib vdd vss | single-stage folded-cascode fully differential OTA of the summing low-pass, CMFB on two degenerated sense pairs that draw no current from the outputs |
| cmp_ct | ap an bp bn rst q qb ib vdd vss | continuous-time comparator summing v2 and v3 on two matched pairs, with an output latch held at q low while rst is high |
| cal_cmp | ap an tp tn clk q vdd vss | clocked comparator of the search, switched-capacitor subtraction into a two-stage preamplifier with output offset storage and a StrongARM latch, swapping about 120 ns after its clock rises |
| sum_net | x xb mid out pvdd sp sn cal drive runb vref vdd vss | rppd summing network with T-switches, Rcm and its vdd/vss foot, and the Rcal branches; every unit R is eight series segments (`sum_resistor`), so the schematic carries the delay of the strip (`doc/notes/sum_net-resistor-segments.md`) |
| lvl_shift | in out outb vdd pvdd vss | cross-coupled hv level shifter that defaults to out low while vdd is absent |
| gate_drv | in en gp gn pvdd vss | break-before-make dead time and tapered hv drivers, both devices off unless en; each request excludes the other and waits for the other gate to be seen off (`doc/notes/gate_drv-overlap.md`); the last stages turn the bridge on in about 3 ns and off in about 1 ns (`doc/notes/gate_drv-soft-turn-on.md`) |
| hbridge | gp gn out pvdd vss | sg13_hv PMOS and NMOS power devices |
| in_replica | in x xb pvdd vss | small hv inverters that make x and xb on the rail |
| pvdd_ok | pvdd vref ok vdd vss | PVDD-good detector: an rppd divider of 90 equal units and a self-biased lv comparator with hysteresis against VREF, with its own start-up; ok falls near 2.66 V and rises near 2.70 V (`doc/notes/pvdd_ok-detector.md`) |

`pvdd_ok` is built and judged on its own bench. The search logic does not yet take `ok`, so the top level does not contain it.

`sum_net` has two ports more than the plan. `drive` switches the calibration current on for one clock period, and `runb` comes from the pvdd side of the enable shifter and holds the T-switch shunts on whenever the loop is not running, also while vdd is absent. integ2 and lpf carry four and five units more than integrator 1 on each side, because OTA1's finite bandwidth on its noise gain of 5.8 makes τ1 run 5 to 7 % above R·C (`doc/notes/integ1-bandwidth-tau.md`). The levels `integ1`, `integ2`, `lpf`, `loop_filter`, `power_stage` and `dogla` contain no devices of their own apart from the resistors, switches and capacitors of integ2 and lpf, the vcm and threshold dividers, decoupling, the kit buffers around the logic, the pad and ESD diodes at `out`, and estimated wire loads.

`ota_lp` is a single-stage folded cascode, as the specification asks. R3f stays equal to R and K2 = gm/(gm + Gin) is accepted at about 0.97 with gm of 0.75 to 1.08 mS, while the pole stays within 0.25 % of R3f·C3 because the output conductance is below 1 µS (`doc/notes/ota_lp-single-stage.md`). The OTA draws about 129 µA at tt. The two-stage version of the first cut is described in `doc/notes/ota_lp-loop-gain.md`.

The top level `dogla` has these ports.

| port | direction | function |
| --- | --- | --- |
| pwm_in | in | 768 kHz PWM at VDD level |
| clk | in | 768 kHz clock of the search |
| rst_n | in | reset of the search, low active; hold low until VDD has settled |
| vref | in | 0.6 V reference of the search |
| mid | in | mid-rail return of the receiver |
| out | out | half-bridge output to the coil |
| cal_done | out | the search has ended and the loop runs |
| cal_limit | out | the search ended at code 0 or 31, the end of the trim range |
| vdd, pvdd, vss | supply | 1.2 V, 3.0 to 3.6 V and the common ground |

The search logic `rtl/cal_sar.sv` runs in every transient through ngspice's d_cosim with Icarus. Each of its five trials takes two clock periods: the ramp, then the hold with the decision at the falling clk edge and the short of integrator 1 in the second half (`doc/notes/cal-two-period-trials.md`). Kit buffers (sg13g2_buf_1, sg13g2_buf_2) stand between the bridges and every analog node, and the calibration comparator's clock is gated by a kit NOR4 with the inverted clk, drive, short1 and en, so that it is clocked only in the first half of the hold. cmp_ct is held with q low by short23 until the loop runs, because both integrators in front of it are shorted during the search. `pwm_in` passes a kit AND gate with `en` ahead of the input level shifter, so x and xb stay quiet through the search.

## Results

The figures below come from `.ci/run` of commit b18469d on a clean clone (`signoff run`, SIGNOFF OPEN, with every failing row in `signoff/pending`), unless a row names another run. The first-integrator core is drawn and extracted (capacitance only) in every bench, and everything else is schematic. Every run of that CI ended, at every corner and sample, and the four planted faults were caught. The operating points of ota1_ac at ff_hot and of the transient start of cal sample 4 at ss_cold converged only through ngspice's transient fallback, which signoff notes; ota1_ac at ff_hot did not need it before XMB6 was widened, and both runs give figures in line with their neighbours. Rows that are not met stand in `signoff/pending`.

| row | figure | limit | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| main_tt | loop gain error at 10 kHz, modulation 0.8 | ±0.5 dB | -0.026 dB | | |
| no_skip | skipped pulses over 130 µs | 0 | 0 in 98 periods | 0 in 98 periods | 0 in 98 periods |
| idd | VDD current over the window | 0.8 mA | 0.519 mA | | |
| loop delay | comparator input crossing to `out` at half of pvdd, rising and falling, reported | | 14.7, 12.8 ns | 17.5, 15.1 ns | 12.9, 11.4 ns |
| loop_points | time points a PWM period with the loop running (in the search) | 700 | 1,245 (431) | 1,259 (418) | 1,227 (431) |
| psrr | 20 kHz ripple rejection, zero input | 26 dB | 37.91 dB | 32.95 dB | 38.52 dB |
| tau | worst error of τ1, τ2 and τ3 after the search, from the cal bench's tones | ±4 % | +0.54 % (code 13) | -0.68 % (code 3) | +1.86 % (code 27) |
| tau_mc | the same over 8 samples at ss_cold | ±4 % | | -1.16 to +2.46 % (code 3 or 4) | |
| tau_ff_lowvdd | the same at ff, 85 °C, VDD 1.08 V, PVDD 3.6 V | ±4 % | | | +1.69 % (code 27) |
| tau_uncal | error at the middle code | reported | +3.9 % | +20.9 % | -14.8 % |
| cal_code_margin | distance of the code to the nearer end, and over 8 samples at ss_cold | 3 codes | 13 | 3, 3 or 4 | 4 |
| offset_mc | load offset, 8 samples at ss_cold | ±15 mV | | -7.89 to +2.11 mV | |
| ota1_gain, ota1_pm, ota1_cm_pm | OTA1 gain and phase margins, extracted core, ideal 5 µA bias in place of the bias cell | 60 dB, 45°, 45° | 85.8 dB, 69.9°, 56.5° | 87.1 dB, 74.3°, 61.8° | 82.7 dB, 67.5°, 52.9° |
| ota2_pm, ota2_cm_pm | second-integrator OTA phase margins | 45° | 73.0°, 63.9° | 78.8°, 69.1° | 68.6°, 60.1° |
| ota3_pm, ota3_cm_pm | low-pass OTA phase margins | 45° | 77.1°, 71.8° | 78.8°, 78.4° | 76.0°, 63.2° |
| calcmp_decisions | wrong calibration-comparator decisions, nominal | 0 | 0 | 0 | 0 |
| calcmp_offset | trip point over 8 samples at tt | ±1.2 mV | -0.79 to +0.48 mV | | |
| nopower_lv, nopower_load | lv node peak and load current, pvdd up and vdd absent | 1.65 V, 1 mA | 10 mV, 10 µA | 8 mV, 8.6 µA | 13 mV, 12 µA |
| vddfirst_lv, vddfirst_load | lv device peak and load current, vdd up and pvdd absent | 1.65 V, 1 mA | 1.50 V, 3.6 µA | 1.52 V, 1.3 µA | 1.62 V (gate to bulk of the latch input PMOS of cal_cmp), 4.7 µA |
| replica_skew | rising less falling delay from pwm_in to x | ±0.5 ns | | -0.23 ns (worst) | |
| segments_drawn | delay of the drawn summing unit against 16 segments | ±5 % | -1.92 % | -1.91 % | -1.93 % |
| driver_dead_rise, driver_dead_fall | dead time over ten input pulses | 3 to 8 ns | 5.59, 4.63 ns | 6.61, 5.30 ns | 4.73, 4.08 ns |
| driver_ipvdd_path | PVDD current at 50 % less the load's carrier current, driver bench | 150 µA | 61.7 µA | 51.8 µA | 73.1 µA |
| stress_lv | lv device peak over power-up, calibration and running | 1.65 V | | | 1.62 V (gate to bulk of the latch input PMOS of cal_cmp) |
| stress_hv_vgs, vgd, vds | hv device peaks, reported | | | | 4.23 V (XMNB of gate_drv), 4.44 V, 4.50 V (bridge PMOS) |
| power_stops, decide_stops | soak runs that stop, seed 1 | 0 | 0, 0 | 0, 0 | 0, 0 |
| power_gate_gap, decide_gate_gap | shortest gap between the bridge gates | above 0 | 3.99, 4.63 ns | 1.13, 5.31 ns | 1.15, 4.08 ns |
| power_ipvdd_zero | PVDD current at zero input less the load's carrier current | 150 µA | 61.7 µA | 51.8 µA | 73.1 µA |
| pvdd_ok_fall, pvdd_ok_fall_mc | PVDD at which `ok` falls, and over 8 samples at ss_cold | 2.55 to 2.8 V | 2.658 V | 2.657 V, 2.644 to 2.660 V | 2.668 V |
| pvdd_ok_ivdd, pvdd_ok_ipvdd | supply currents of pvdd_ok | 2 µA | 0.90, 1.19 µA | 0.60, 0.99 µA | 1.33, 1.43 µA |
| pvdd_ok_startup | lowest `ok` after VDD arrives on a settled PVDD | 1.0 V | 1.20 V | 1.08 V | 1.32 V |

Seed 1 of the soak benches ends at every corner. Of the 30 runs of `make soak` (seeds 1 to 5 of both benches at the three corners), two stop, power seed 3 at tt and at ss_cold (`doc/notes/power-soak.md`). The probe of `make probe` shows that such a stop lies in the simulator's Newton iteration, not in the circuit (`doc/notes/sim-newton-divergence.md`), and `soak_rate` in `signoff/pending` says so.

The crossings of supply, temperature and passives are recorded in `doc/crossings.md`, which also holds the OTA margins at four more corners, the loop runs at the two supply crossings and the load offset over sixteen mismatch seeds at ss_cold. On the netlist of 7b68518, before XMB6 was widened, the threshold divider put back and integ2 given a fourth unit, the loop ended at ss_cold_hivdd (no skipped pulse, -0.046 dB, 0.394 mA) and stopped at ff_hot_lowvdd at 85.5 µs, and the worst load offset of the 14 seeds that ended was -13.57 mV, inside the row but beyond the goal of ±12 mV because of OTA1's input offset (finding 25). These were not run again. The cal and OTA benches at the four crossings were run on the present netlist (`doc/notes/tau-ff-lowvdd.md`).

### The drawn core

`signoff run signoff/int1_core.toml` ends in SIGNOFF PASS in the clean-clone run of b18469d, with DRC (no marker), LVS (netgen: the circuits match uniquely, 113 devices after it merges fingers, 55 nets), extraction, its two rows and its planted fault passing. The core has 3473 fF of extracted wiring capacitance and an open-loop gain of 82.7 to 87.1 dB over the three corners on the extracted core (`core_ac`, with an ideal 5 µA bias in place of the bias cell, which gives more current at ff and 85 °C and a lower gain). XMB6, the bias diode of the PMOS cascodes, is 2.5 µm wide since the fault of `doc/notes/tau-ff-lowvdd.md`, and the layout takes it in place. Each cap_trim side holds 41 fixed units in the same common-centroid array, and the cell stays 387.5 by 507.3 µm (`doc/notes/int1_core-layout.md`, `doc/int1_core.png`).

## Run times

ngspice runs at reltol 1e-4 with gear integration. The cal, offset, vddfirst, loop, ripple, stress, power and decide decks cap the step at 10 ns and calcmp at 2 ns. The loop, ripple, stress, power and decide decks use the KLU solver (`doc/notes/sim-klu.md`), and the cal, offset and vddfirst decks keep the Sparse solver with its relative pivot threshold raised to 0.1 (`doc/notes/sim-newton-runaway.md`, `doc/notes/sim-pivot-threshold.md`). Every looser tolerance that we tried stopped once the loop was running (`doc/notes/sim-ffhot-bridge-gate.md`), and chgtol 1e-13 stopped most soak runs (`doc/notes/power-soak.md`). Each deck prints ngspice's `rusage`, and `python3 -m dogla.runtimes build/signoff/dogla` sums the elapsed time of each run by bench at the end of CI. The elapsed time is a run's CPU time when it has a core of its own.

| bench | runs | run minutes, sum | longest run, minutes |
| --- | --- | --- | --- |
| loop | 3 | 169.9 | 57.8 |
| offset | 8 | 113.7 | 14.9 |
| ripple | 3 | 87.3 | 29.7 |
| cal | 12 | 69.5 | 6.4 |
| stress | 1 | 22.5 | 22.5 |
| calcmp | 11 | 10.6 | 1.0 |
| vddfirst | 3 | 9.9 | 3.4 |
| decide, power | 6 | 13.7 | 2.4 |
| nopower, noise, bias, OTA, replica, segments, driver and pvdd_ok benches | 38 | 5.3 | 0.8 |
| planted faults (calcmp twice, power, pvdd_ok) | 12 | 7.9 | 1.1 |
| all | 97 | 510.3 | |

The figures come from the clean-clone run of b18469d, which had the machine's 8 cores to itself. The dogla configuration took 79 minutes wall, of which the rows took 77 and the fault runs 2.0. The three loop runs started first and took 56 to 58 minutes each, and signoff started the stress run after 54 minutes, so the stress run set the wall time. The cal bench runs to 43 µs with its two tones, against 29 µs with the step, and its twelfth run is the row tau_ff_lowvdd. The running loop takes 1,245, 1,259 and 1,227 time points a PWM period at tt, ss_cold and ff_hot, against 418 to 431 in the search, and the ripple, offset and stress runs take 1,215 to 1,334 (each bench prints `points_per_period` and `search_points_per_period`). The power path alone takes 884 to 915 a period in the power bench of 721f10f, and the step at its edges is held by the charge tolerance of the driver's small devices (`doc/notes/power-soak.md`). The interim bound of 90 minutes wall is met, but its 450 run-minutes and the budget of 180 CPU-minutes and 30 minutes wall are missed, and `ci_budget` and `loop_points` stay in `signoff/pending`.

The clean-clone run of 721f10f, with the step fit in the cal bench and 11 cal runs, took 94 minutes wall and 595.6 run-minutes, with one loop run of scratch work at nice 19 beside it. The clean-clone run of 2fafbfc, with the same circuits and benches but shared with up to ten scratch runs, took 100 minutes wall and 559 run-minutes, 16 minutes of the wall in the three power runs of the planted gate_drv fault, which reached their time-out. The soak decks now stop a run by its count of time points, and those runs end in 40 s each. The clean-clone run of d1607d7, before the soak benches, the new gate driver and the power stage level, took 77 minutes wall and 492 run-minutes.

The savings come from the two-period trials (the search ends at 19.7 µs instead of 26.3), the input held quiet through the search, the ripple period of 50 µs in place of a Hann window of 100 µs (`doc/notes/ripple-window.md`), KLU in the running benches, and benches that end with their last measurement.

## Use

| command | what it does |
| --- | --- |
| `make typ` | the whole loop at the typical corner, with the start-up search, printing its figures |
| `make test` | the measurement unit tests, then `signoff run` on `signoff/dogla.toml` and `signoff/int1_core.toml` |
| `make sim BENCH=cal CORNER=ss_cold` | one bench at one corner while designing |
| `make crossings` | the shortest bench of each block at the supply, temperature and passive crossings, and the loop bench at the two supply crossings, outside CI |
| `make seeds` | the offset bench at ss_cold on seeds 20001 to 20008, then every offset sample of that run and of the last `make test` against the ±12 mV design goal, outside CI |
| `make soak` | the power and decide benches on seeds 1 to 5 at every corner, outside CI (`doc/notes/power-soak.md`) |
| `make probe RUN=... FROM=... NODES=...` | reruns one run folder with a probe that prints the Newton iterates of the given nodes, outside CI (`doc/notes/sim-newton-divergence.md`) |

The project needs ngspice 45 with the XSPICE code models and d_cosim, Icarus Verilog 13 built with libvvp, KLayout with the kit's PCells, Magic and Netgen, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, scipy, matplotlib and pytest, and `signoff`, the project's sign-off tool. The last line of `signoff run` gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints.

## Layout of the repository

| folder | contents |
| --- | --- |
| `circuits/` | one subcircuit per leaf cell, and the levels `integ1`, `integ2`, `lpf`, `loop_filter`, `power_stage` and `dogla` |
| `rtl/` | `cal_sar.sv`, the start-up search |
| `benches/` | plain ngspice decks, one per bench |
| `dogla/` | the PWM stimulus generator, the seeded soak patterns, the measurements behind the benches, the device-voltage analysis and the run-time table |
| `layout/` | the klayout.db script that draws int1_core, and its picture |
| `crossings/` | the configuration of the crossing corners |
| `soak/` | the configuration of the soak seeds |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the review table, the crossings, the layout picture and the notes on design failures |
| `tests/` | unit tests of the measurements, and the planted faults under `tests/faults/` |
