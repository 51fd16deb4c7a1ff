# Supply, temperature and passive crossings

The shortest bench of each block runs at four crossings that the specification's ranges allow, and the whole loop runs at the two supply crossings. Both come from `make crossings`, outside CI. Every figure below is from the schematic with the first integrator core extracted (capacitance only). The runs were made from the working tree of the branch `seeds` (commit bf264dc and later), whose `circuits/`, `benches/`, `rtl/`, `layout/` and `signoff/` are those of commit e34cd46. The ripple bench was not run at the crossings.

| crossing | process | temp | VDD | PVDD | resistors and capacitors |
| --- | --- | --- | --- | --- | --- |
| ss_cold_hivdd | ss | -20 C | 1.32 V | 3.0 V | wcs |
| ff_hot_lowvdd | ff | 85 C | 1.08 V | 3.6 V | bcs |
| ss_cold_fastpassives | ss | -20 C | 1.08 V | 3.0 V | bcs |
| ff_hot_slowpassives | ff | 85 C | 1.32 V | 3.6 V | wcs |

## Block benches

These come from `make crossing_benches CROSSING_CORES=1`, which is `signoff sim crossings/dogla.toml ota1_ac ota2_ac ota3_ac bias trim cmp calcmp driver replica cal --corner ss_cold_hivdd,ff_hot_lowvdd,ss_cold_fastpassives,ff_hot_slowpassives --samples 0 --out build/crossings/benches -j 1`. All 40 runs ended, in 26.5 run-minutes (the cal runs took 3.3 to 5.1 minutes each, every other run less than 1.3).

| figure | ss_cold_hivdd | ff_hot_lowvdd | ss_cold_fastpassives | ff_hot_slowpassives |
| --- | --- | --- | --- | --- |
| cal: code, distance to the nearer end | 5, 5 | 28, 3 | 29, 2 | 4, 4 |
| cal: tau_err_pct after the search | +2.90 % | +2.66 % | +0.47 % | -0.98 % |
| cal: tau_uncal_err_pct | +21.4 % | -14.2 % | -15.1 % | +24.3 % |
| cal: fixed_tau2_gap_pct, fixed_tau3_gap_pct | -1.38 %, +2.29 % | -4.92 %, -6.88 % | -1.93 %, -0.67 % | +1.13 %, -2.65 % |
| ota1_ac: gain, pm, cm_pm (extracted core) | 91.3 dB, 74.1°, 59.8° | 70.2 dB, 72.8°, 51.5° | 87.5 dB, 65.6°, 52.2° | 81.5 dB, 72.5°, 58.6° |
| ota2_ac: pm, cm_pm | 79.2°, 68.1° | 67.7°, 59.2° | 69.2°, 60.2° | 75.2°, 66.0° |
| ota3_ac: k2, tau3_us, pm, cm_pm | 0.973, 4.04, 77.9°, 78.4° | 0.967, 2.75, 77.9°, 60.9° | 0.968, 2.71, 77.2°, 65.7° | 0.974, 4.11, 78.4°, 73.0° |
| bias: startup_us, ib_ua | 1.65, 3.85 | -0.20, 6.92 | 0.09, 4.34 | 1.38, 5.91 |
| trim: lsb_ff, c0_pf to c31_pf | 187, 7.67 to 13.47 | 153, 6.29 to 11.05 | 153, 6.29 to 11.04 | 187, 7.67 to 13.47 |
| cmp: delay rise, fall | 12.9 ns, 9.9 ns | 12.9 ns, 10.8 ns | 11.5 ns, 10.3 ns | 14.6 ns, 10.6 ns |
| calcmp: errors, trip point | 0, -0.01 mV | 0, -0.10 mV | 0, -0.48 mV | 0, -0.13 mV |
| driver: delay rise, fall | 8.67 ns, 8.06 ns | 6.81 ns, 6.67 ns | 7.63 ns, 7.25 ns | 7.93 ns, 7.79 ns |
| driver: dead time rise, fall | 6.08 ns, 5.23 ns | 4.14 ns, 4.04 ns | 4.62 ns, 3.98 ns | 5.51 ns, 5.38 ns |
| replica: x_skew_ns | -0.20 | -0.18 | -0.23 | -0.19 |

A negative startup_us at ff_hot_lowvdd means that the reference reached 95 % of its current before VDD crossed 1.0 V on its ramp to 1.08 V.

Everything that these benches judge held at every crossing except the trim range. The search at ss_cold_fastpassives (ss devices, bcs passives) ended at code 29, two codes from the top, against the three of the cal_code_margin row. This is the code that the earlier runs with 40 units predicted (`notes/trim-range-ss-cold.md`), and it stays under trim_range in `signoff/pending`. The runs before this one, with 42 fixed units in cap_trim, gave codes 3, 26, 27 and 2 at the four crossings.

## Whole loop at the supply crossings

`make crossing_loop` runs `signoff sim crossings/dogla.toml loop --corner ss_cold_hivdd,ff_hot_lowvdd --samples 0 --out build/crossings/loop -j 2`. The generated decks hold `.param pvdd=3.0` and `.param pvdd=3.6`, which set the PVDD source and the mid-rail source (pvdd/2) of `benches/whole_loop.inc`, and the mean PVDD over the running part of each run was 3.000 V and 3.599 V. `crossings/dogla.toml` sets `patience = 2`, so that the loop's 75-minute time-out becomes 150 minutes at the crossings.

Both runs stopped on "timestep too small" with the loop running, before the 130 µs window (29 to 159 µs) ended, so neither gives skipped_pulses, gain_err_db or idd_ma.

| crossing | search ended | stop | trouble reported by ngspice | out at the stop | run time |
| --- | --- | --- | --- | --- | --- |
| ss_cold_hivdd | 19.73 µs | 85.47 µs | node `xdut.xpower.gp` (bridge PMOS gate) | 3.00 V | 29.5 min |
| ff_hot_lowvdd | 19.73 µs | 51.79 µs | `d.xdut.xpower.xesdhi1.diodevdd_4kv` (the pad diode from out to pvdd of the first ESD clamp) | 3.57 V | 15.0 min |

The run times are ngspice's elapsed time from each deck's rusage. Stops at the bridge PMOS gate and in the ESD device from out to pvdd are among those already recorded for the running loop (`notes/hbridge-loop-stop-pmos-on.md`, `notes/power-soak.md`).

We applied the bench's own edge count (`dogla.measure.hysteresis_rises` and `skipped_pulses`, as in `dogla.post.loop`) to the waves written up to each stop, from 29 µs on. This is a scratch reading and not a bench figure. It found no skipped pulse in the 42 periods up to the stop at ss_cold_hivdd and none in the 16 periods at ff_hot_lowvdd.

## Offset over sixteen seeds at ss_cold

`make seeds` runs the offset bench at ss_cold on eight more mismatch samples, `signoff sim signoff/dogla.toml offset --corner ss_cold --samples 8 --seed 2 --out build/seeds`. CI's offset_mc row draws seeds 1 to 8, and `--seed 2` draws seeds 20001 to 20008 (the `.option seed` line of each generated deck). `python3 -m dogla.seeds FOLDER ...` then reads every sample of the given run folders, takes the offset with the bench's own measurement (`dogla.post.offset`) from each sample's waves, and judges the worst against a design goal of ±12 mV. The specification's limit of the row stays ±15 mV. It exits non-zero when a sample misses the goal or has no figure.

The tool also splits out - mid over the same window into three parts:

- replica: the mean of x - pvdd/2, from the replica's on-resistance and edge skew
- OTA1: the mean of spa - sna, which the loop holds at OTA1's input offset, times -5.8, OTA1's noise gain
- rest: what is left of out - mid, where the resistor mismatch of summing network A appears

The load offset is out - mid times 32/34.41, for the coil's 2.41 Ω in series. cmp_ct, integ2 and the low-pass with summing network B all act after the input of the first integrator, whose mean the loop holds at OTA1's offset, so their offsets are taken up inside the loop and do not reach the load.

The new samples ran with `make seeds SEEDS_CORES=2` (`-j 2`) and CI's samples with `signoff sim signoff/dogla.toml offset --corner ss_cold --samples 8 --out build/seeds_ci -j 3`, both on the netlist of e34cd46. signoff failed the first of these runs on its two stops, and make then ended before the collection, which it now reaches. The table comes from `python3 -m dogla.seeds build/seeds_ci build/seeds`, run by hand. Seeds 2 to 8 repeat the figures of the clean-clone sign-off run in the README to the last digit, and seed 1 stops at the same 16.03 µs.

| seed | load offset | out - mid | replica | OTA1 | rest | run minutes |
| --- | --- | --- | --- | --- | --- | --- |
| 1 | stop at 16.03 µs, trouble with diodevdd_mod-instance d.xdut.xpower.xesdhi1.diodevdd_4kv | | | | | 2.1 |
| 2 | +0.04 mV | +0.05 mV | -1.48 mV | +3.68 mV | -2.16 mV | 12.8 |
| 3 | -3.55 mV | -3.79 mV | -1.41 mV | -3.36 mV | +0.98 mV | 13.2 |
| 4 | -3.92 mV | -4.20 mV | -1.40 mV | -2.46 mV | -0.34 mV | 13.1 |
| 5 | -5.55 mV | -5.93 mV | -1.35 mV | -2.97 mV | -1.61 mV | 12.7 |
| 6 | +1.87 mV | +2.04 mV | -1.45 mV | +3.62 mV | -0.13 mV | 12.9 |
| 7 | +2.83 mV | +3.06 mV | -1.48 mV | +3.52 mV | +1.02 mV | 12.9 |
| 8 | -5.20 mV | -5.56 mV | -1.57 mV | -4.56 mV | +0.57 mV | 12.5 |
| 20001 | -5.13 mV | -5.47 mV | -1.38 mV | -3.75 mV | -0.34 mV | 13.9 |
| 20002 | -6.01 mV | -6.42 mV | -1.47 mV | -5.20 mV | +0.25 mV | 13.0 |
| 20003 | +8.19 mV | +8.79 mV | -1.47 mV | +5.54 mV | +4.73 mV | 13.3 |
| 20004 | -5.90 mV | -6.32 mV | -1.46 mV | -4.41 mV | -0.45 mV | 12.7 |
| 20005 | stop at 10.82 µs, trouble with diodevss_mod-instance d.xdut.xpower.xesdlo1.diodevss_4kv | | | | | 1.2 |
| 20006 | stop at 23.19 µs, trouble with node "out" | | | | | 4.1 |
| 20007 | -6.04 mV | -6.46 mV | -1.38 mV | -1.73 mV | -3.35 mV | 10.7 |
| 20008 | -1.56 mV | -1.64 mV | -1.51 mV | -0.15 mV | +0.03 mV | 10.9 |

The worst of the 13 samples that ended is +8.19 mV (seed 20003), inside the goal of ±12 mV. Three samples stopped on "timestep too small", so the goal is not judged over all 16, and `dogla.seeds` exits non-zero for that reason. Seed 1 and seed 20005 stopped in the search, in the ESD devices at out while out rested at 1.50 V with both bridge devices off, and seed 20006 stopped 3.5 µs after the hand-over to the loop, with the trouble reported at out.

No sample lies beyond 12 mV, so no cause search was needed. The largest offset, +8.19 mV in seed 20003, has two parts of the same sign: OTA1's input offset (+5.5 mV at out) and the rest (+4.7 mV), where the resistor mismatch of summing network A appears. The replica gives -1.35 to -1.57 mV in every sample.

## Run times

| runs | runs, stopped | run minutes, sum | longest run, minutes |
| --- | --- | --- | --- |
| block benches at the four crossings | 40, 0 | 26.5 | 5.1 (cal) |
| loop at the two supply crossings | 2, 2 | 44.5 | 29.5 (ss_cold_hivdd, stopped) |
| offset, seeds 20001 to 20008 | 8, 2 | 79.8 | 13.9 |
| offset, seeds 1 to 8 | 8, 1 | 92.3 | 13.2 |

The runs shared the machine's 8 cores with other work, at most three of them at a time, so the elapsed times can be somewhat above the CPU time.
