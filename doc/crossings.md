# Supply, temperature and passive crossings

The shortest bench of each block was run once at four crossings that the specification's ranges allow, with `make crossings` (`signoff sim crossings/dogla.toml`, schematic, first integrator core extracted), on the tree of the sign-off run that the README reports. The loop, ripple and offset benches were not run at the crossings.

| crossing | process | temp | VDD | PVDD | resistors and capacitors |
| --- | --- | --- | --- | --- | --- |
| ss_cold_hivdd | ss | -20 C | 1.32 V | 3.0 V | wcs |
| ff_hot_lowvdd | ff | 85 C | 1.08 V | 3.6 V | bcs |
| ss_cold_fastpassives | ss | -20 C | 1.08 V | 3.0 V | bcs |
| ff_hot_slowpassives | ff | 85 C | 1.32 V | 3.6 V | wcs |

## Results

| figure | ss_cold_hivdd | ff_hot_lowvdd | ss_cold_fastpassives | ff_hot_slowpassives |
| --- | --- | --- | --- | --- |
| cal: code, distance to the nearer end | 3, 3 | 26, 5 | 27, 4 | 2, 2 |
| cal: tau_err_pct after the search | -1.93 % | -3.50 % | -1.50 % | -3.09 % |
| cal: tau_uncal_err_pct | +25.9 % | -13.2 % | -14.3 % | +28.0 % |
| cal: fixed_tau2_gap_pct, fixed_tau3_gap_pct | -1.30 %, +2.37 % | -4.73 %, -6.87 % | -1.83 %, -0.65 % | +1.24 %, -2.72 % |
| ota1_ac: gain, pm, cm_pm (extracted core) | 91.3 dB, 74.0°, 59.8° | 70.2 dB, 72.7°, 51.5° | 87.5 dB, 65.5°, 52.2° | 81.5 dB, 72.4°, 58.6° |
| ota2_ac: pm, cm_pm | 79.2°, 68.1° | 67.6°, 59.2° | 69.2°, 60.2° | 75.2°, 66.0° |
| ota3_ac: k2, tau3_us, pm, cm_pm | 0.973, 4.10, 77.9°, 78.5° | 0.967, 2.80, 77.9°, 61.0° | 0.968, 2.75, 77.2°, 65.8° | 0.974, 4.17, 78.3°, 73.1° |
| bias: startup_us, ib_ua | 1.65, 3.85 | -0.20, 6.92 | 0.09, 4.34 | 1.38, 5.91 |
| trim: lsb_ff, c0_pf to c31_pf | 187, 7.86 to 13.66 | 153, 6.44 to 11.20 | 153, 6.44 to 11.20 | 187, 7.86 to 13.66 |
| cmp: delay rise, fall | 12.9 ns, 9.9 ns | 12.9 ns, 10.8 ns | 11.5 ns, 10.3 ns | 14.6 ns, 10.6 ns |
| calcmp: errors, trip point | 0, +0.02 mV | 0, -0.07 mV | 0, -1.29 mV | 0, -0.07 mV |
| driver: delay rise, fall | 8.22 ns, 7.72 ns | 6.42 ns, 6.36 ns | 7.2 ns | 7.52 ns |

A negative startup_us at ff_hot_lowvdd means that the reference reached 95 % of its current before VDD crossed 1.0 V on its ramp to 1.08 V.

## What missed

- The trim range. The table above was run with 42 fixed units in cap_trim. At ff_hot_slowpassives (ff devices, wcs passives, 85 C) the search ended at code 2, two codes from the bottom, against the three that the plan asks for. The code follows the RC product alone, and slow passives at 85 C give the largest RC of all the cases run, larger than at ss_cold. ss_cold_hivdd ended at code 3. With the fixed part cut to 40 units, ff_hot_slowpassives ends at code 4 (`build/work/trim40-cal-crossings`, cal bench alone), and ss_cold_hivdd stopped on "timestep too small" at 9.31 µs in the search, so it gave no code. ss_cold_fastpassives, at code 27 with 42 units, would move to about 29, two codes from the top, but its rerun stopped at 16.50 µs in the search (`build/work/trim40-cal-fastpassives`). The case stays listed in signoff/pending under trim_range.
- Everything else that these benches judge held at every crossing: tau within 4 %, the OTA gain and phase margins, the bias start-up, and the calibration comparator's decisions with nominal devices.
