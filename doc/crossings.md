# Supply, temperature and passive crossings

The shortest bench of each block runs at four crossings that the specification's ranges allow, and the whole loop runs at the two supply crossings. Both come from `make crossings`, outside CI. Every figure below is from the schematic with the first integrator core extracted (capacitance only). The block benches were run from the working tree of the branch `seeds` (commit bf264dc and later), whose `circuits/`, `benches/`, `rtl/`, `layout/` and `signoff/` are those of commit e34cd46. The cal, ota1_ac, ota2_ac and ota3_ac rows were run again on the circuits and benches of commit b18469d, which widened XMB6 in ota_int, put the threshold divider back and gave integ2 a fourth unit (`notes/tau-ff-lowvdd.md`); the other benches were not run again. The loop at the supply crossings and the offset seeds were run again on a clean clone of 7b68518, whose circuits and benches are those of 2fafbfc (the gate driver with slow turn-on and the segmented resistors of finding 19). The ripple bench was not run at the crossings.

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
| cal: code, distance to the nearer end | 4, 4 | 27, 4 | 28, 3 | 3, 3 |
| cal: tau_err_pct after the search (τ3 at each) | +2.40 % | +1.69 % | +1.45 % | +2.13 % |
| cal: tau_uncal_err_pct | +21.9 % | -14.1 % | -14.9 % | +24.7 % |
| cal: fixed_tau2_gap_pct, fixed_tau3_gap_pct | +0.30 %, +1.25 % | -0.43 %, +0.06 % | -0.72 %, +0.01 % | +0.66 %, +1.45 % |
| ota1_ac: gain, pm, cm_pm (extracted core, ideal 5 µA bias in place of the bias cell) | 90.2 dB, 74.6°, 60.7° | 79.9 dB, 67.7°, 54.0° | 86.3 dB, 66.7°, 53.7° | 83.8 dB, 73.3°, 59.8° |
| ota2_ac: pm, cm_pm | 79.5°, 68.7° | 68.5°, 60.6° | 69.9°, 61.3° | 75.7°, 66.8° |
| ota3_ac: k2, tau3_us, pm, cm_pm | 0.972, 4.04, 77.0°, 79.8° | 0.967, 2.75, 77.7°, 62.2° | 0.967, 2.71, 76.3°, 67.0° | 0.973, 4.11, 78.2°, 74.3° |
| bias: startup_us, ib_ua | 1.65, 3.85 | -0.20, 6.92 | 0.09, 4.34 | 1.38, 5.91 |
| trim: lsb_ff, c0_pf to c31_pf | 187, 7.67 to 13.47 | 153, 6.29 to 11.05 | 153, 6.29 to 11.04 | 187, 7.67 to 13.47 |
| cmp: delay rise, fall | 12.9 ns, 9.9 ns | 12.9 ns, 10.8 ns | 11.5 ns, 10.3 ns | 14.6 ns, 10.6 ns |
| calcmp: errors, trip point | 0, -0.01 mV | 0, -0.10 mV | 0, -0.48 mV | 0, -0.13 mV |
| driver: delay rise, fall | 8.67 ns, 8.06 ns | 6.81 ns, 6.67 ns | 7.63 ns, 7.25 ns | 7.93 ns, 7.79 ns |
| driver: dead time rise, fall | 6.08 ns, 5.23 ns | 4.14 ns, 4.04 ns | 4.62 ns, 3.98 ns | 5.51 ns, 5.38 ns |
| replica: x_skew_ns | -0.20 | -0.18 | -0.23 | -0.19 |

A negative startup_us at ff_hot_lowvdd means that the reference reached 95 % of its current before VDD crossed 1.0 V on its ramp to 1.08 V.

Everything that these benches judge held at every crossing. The searches at ss_cold_fastpassives and ff_hot_slowpassives end three codes from the ends of the bank, at the margin of the cal_code_margin row, and with the threshold divider at -1.5 % ss_cold_fastpassives ended at code 29, two from the top (`notes/trim-range-ss-cold.md`). The passive crossings with mismatch have not been run, so trim_range stays in `signoff/pending`. The runs with 42 fixed units in cap_trim gave codes 3, 26, 27 and 2 at the four crossings.

## Whole loop at the supply crossings

`make crossing_loop` runs `signoff sim crossings/dogla.toml loop --corner ss_cold_hivdd,ff_hot_lowvdd --samples 0 --out build/crossings/loop -j 2`. The generated decks hold `.param pvdd=3.0` and `.param pvdd=3.6`, which set the PVDD source and the mid-rail source (pvdd/2) of `benches/whole_loop.inc`, and the mean PVDD over the running part of each run was 3.000 V and 3.599 V. `crossings/dogla.toml` sets `patience = 2`, so that the loop's 75-minute time-out becomes 150 minutes at the crossings.

The run at ss_cold_hivdd ended and met every row of the loop bench. The run at ff_hot_lowvdd stopped on "timestep too small" with the loop running, before the 130 µs window (29 to 159 µs) ended, so it gives none of the window's figures.

| crossing | search ended | end or stop | skipped pulses | gain error | VDD current | loop delay, rising and falling | time points a PWM period, running (search) | run time |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_cold_hivdd | 19.74 µs | ended | 0 in 98 periods | -0.046 dB | 0.394 mA | 16.9, 13.6 ns | 1,273 (450) | 145.2 min |
| ff_hot_lowvdd | 19.73 µs | stop at 85.52 µs, `d.xdut.xpower.xesdhi1.diodevdd_4kv` (the pad diode from out to pvdd of the first ESD clamp), out at 3.60 V | | | | | 1,194 up to the stop (406) | 35.6 min |

The run times are ngspice's elapsed time from each deck's rusage. The run at ss_cold_hivdd shared the machine with a clean-clone CI for its last 79 minutes, at nice 19, so its elapsed time is far above its CPU time. The time points a PWM period were taken from each run's waves with `dogla.post.run_points`, since these runs predate the bench's own figure. The stop at ff_hot_lowvdd lies in the ESD device from out to pvdd, as most stops of the soak benches do (`notes/power-soak.md`). We applied the bench's own edge count to the waves written up to that stop, from 29 µs on, as a scratch reading and not a bench figure, and found no skipped pulse in the 41 periods up to it.

On the netlist of e34cd46, before the slow turn-on of the driver, both runs had stopped, ss_cold_hivdd at 85.47 µs at the bridge PMOS gate and ff_hot_lowvdd at 51.79 µs in the same ESD diode, with no skipped pulse up to either stop.

## Offset over sixteen seeds at ss_cold

`make seeds` runs the offset bench at ss_cold on eight more mismatch samples, `signoff sim signoff/dogla.toml offset --corner ss_cold --samples 8 --seed 2 --out build/seeds`. CI's offset_mc row draws seeds 1 to 8, and `--seed 2` draws seeds 20001 to 20008 (the `.option seed` line of each generated deck). `python3 -m dogla.seeds FOLDER ...` then reads every sample of the given run folders, takes the offset with the bench's own measurement (`dogla.post.offset`) from each sample's waves, and judges the worst against a design goal of ±12 mV. The specification's limit of the row stays ±15 mV. It exits non-zero when a sample misses the goal or has no figure.

The tool also splits out - mid over the same window into three parts:

- replica: the mean of x - pvdd/2, from the replica's on-resistance and edge skew
- OTA1: the mean of spa - sna, which the loop holds at OTA1's input offset, times -5.8, OTA1's noise gain
- rest: what is left of out - mid, where the resistor mismatch of summing network A appears

The load offset is out - mid times 32/34.41, for the coil's 2.41 Ω in series. cmp_ct, integ2 and the low-pass with summing network B all act after the input of the first integrator, whose mean the loop holds at OTA1's offset, so their offsets are taken up inside the loop and do not reach the load.

CI's samples come from the clean-clone CI of 721f10f and the new ones from `signoff sim signoff/dogla.toml offset --corner ss_cold --samples 8 --seed 2 --out build/seeds -j 3` on the clean clone of 7b68518, both with the circuits of 2fafbfc. The table comes from `python3 -m dogla.seeds` over both run folders, run by hand. Seeds 1 to 8 repeat the figures of the clean-clone CI of 2fafbfc to the last digit.

| seed | load offset | out - mid | replica | OTA1 | rest | run minutes |
| --- | --- | --- | --- | --- | --- | --- |
| 1 | -4.54 mV | -4.85 mV | -1.66 mV | -4.18 mV | +0.99 mV | 18.0 |
| 2 | -2.50 mV | -2.67 mV | -1.71 mV | -0.31 mV | -0.64 mV | 18.6 |
| 3 | -6.24 mV | -6.67 mV | -1.62 mV | -4.22 mV | -0.83 mV | 18.0 |
| 4 | -2.78 mV | -2.96 mV | -1.64 mV | -1.72 mV | +0.40 mV | 17.4 |
| 5 | -2.54 mV | -2.70 mV | -1.58 mV | -2.57 mV | +1.44 mV | 15.4 |
| 6 | +0.96 mV | +1.05 mV | -1.66 mV | +3.04 mV | -0.33 mV | 16.0 |
| 7 | -9.25 mV | -9.90 mV | -1.70 mV | -7.02 mV | -1.17 mV | 15.6 |
| 8 | -3.08 mV | -3.28 mV | -1.80 mV | +0.32 mV | -1.80 mV | 15.6 |
| 20001 | -8.03 mV | -8.61 mV | -1.59 mV | -4.92 mV | -2.10 mV | 17.5 |
| 20002 | -2.36 mV | -2.52 mV | -1.70 mV | -0.03 mV | -0.78 mV | 17.9 |
| 20003 | -7.19 mV | -7.69 mV | -1.70 mV | -5.47 mV | -0.53 mV | 17.2 |
| 20004 | stop at 20.51 µs, trouble with node "pvdd" | | | | | 4.8 |
| 20005 | stop at 27.15 µs, trouble with node "out" | | | | | 8.8 |
| 20006 | -4.49 mV | -4.78 mV | -1.62 mV | -1.54 mV | -1.61 mV | 18.4 |
| 20007 | -13.57 mV | -14.54 mV | -1.62 mV | -11.57 mV | -1.36 mV | 18.1 |
| 20008 | -0.26 mV | -0.27 mV | -1.74 mV | +0.78 mV | +0.69 mV | 18.0 |

The worst of the 14 samples that ended is -13.57 mV (seed 20007), inside the row's ±15 mV but beyond the goal of ±12 mV, and `dogla.seeds` exits non-zero. Two samples stopped on "timestep too small", seed 20004 0.8 µs after the hand-over to the loop and seed 20005 7.4 µs after it.

The cause of seed 20007 is OTA1's input offset. Its part at out is -11.57 mV of the -14.54 mV, which the noise gain of 5.8 makes from about 2.0 mV at OTA1's input, 2.8 times the σ of 0.7 mV that finding 25 gives for the present input pair. The replica (-1.62 mV) and the rest (-1.36 mV) are ordinary. Finding 25's larger input pair, for σ(Vos) of 0.35 mV or less, halves the OTA1 part, which would bring this sample to about -8.2 mV at the load.

The same seed numbers drew other values on the netlist of e34cd46: the OTA1 part of seed 7 was +3.52 mV there and is -7.02 mV here, which no change of the driver can cause. We take this to come from the longer device list since then (the segmented resistors), which changes the order of the draws, and did not trace it further. On that netlist the worst of 13 samples was +8.19 mV (seed 20003), and seeds 1, 20005 and 20006 stopped.

## Run times

| runs | runs, stopped | run minutes, sum | longest run, minutes |
| --- | --- | --- | --- |
| block benches at the four crossings | 40, 0 | 26.5 | 5.1 (cal) |
| loop at the two supply crossings, netlist of 2fafbfc | 2, 1 | 180.8 | 145.2 (ss_cold_hivdd, ended, with a CI beside it for its last 79 minutes) |
| offset, seeds 20001 to 20008, netlist of 2fafbfc | 8, 2 | 120.7 | 18.4 |
| offset, seeds 1 to 8, clean-clone CI of 721f10f | 8, 0 | 134.6 | 18.6 |
| loop at the two supply crossings, netlist of e34cd46 | 2, 2 | 44.5 | 29.5 (ss_cold_hivdd, stopped) |
| offset, seeds 20001 to 20008, netlist of e34cd46 | 8, 2 | 79.8 | 13.9 |
| offset, seeds 1 to 8, netlist of e34cd46 | 8, 1 | 92.3 | 13.2 |

The runs of the netlist of e34cd46 shared the machine's 8 cores with other work, at most three of them at a time. Those of the netlist of 2fafbfc shared it with other scratch runs before the CI started, at times more runs than cores. The elapsed times can therefore be somewhat above the CPU time.
