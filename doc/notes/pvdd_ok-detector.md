# pvdd_ok: PVDD-good detector

pvdd_ok tells the search logic that PVDD has reached a level at which the bridge and the calibration ramp can run. An rppd divider of 90 equal units (w 0.5 µm, l 60 µm, 31 kΩ each) brings PVDD down to a tap 20 units above the bottom, and a comparator on VDD compares the tap with VREF (0.6 V). Below the 20 units sits a hysteresis resistor of 0.4 units, shorted by an lv NMOS while `ok` is low, so `ok` rises at 0.6 V · 90/20 = 2.70 V and falls at 0.6 V · 90.4/20.4 = 2.66 V. Both legs are built from one unit, so the ratio does not move with the process corner or temperature, and the comparator's offset is the only spread.

- The comparator is an lv NMOS pair (8/2 µm) with a PMOS mirror, a second stage and three inverters to `ok`.
- The bias is a beta multiplier on VDD (K 4, 234 kΩ), about 0.2 µA, with its own start-up. A node `start`, carried up by a 37 fF capacitor on the VDD ramp and held by a long weak PMOS, injects current into the bias and holds the first stage's output low, so `ok` stays low until the bias runs.
- Only lv devices are used. The highest lv gate voltage is the tap, 0.81 V at PVDD 3.6 V, also while VDD is absent.
- The divider (2.84 MΩ) takes nearly all of the PVDD current.

## Results

`signoff sim signoff/dogla.toml pvdd_ok --corner tt,ss_cold,ff_hot` and `--corner ss_cold --samples 8`, schematic. The bench ramps PVDD at 1 mV/µs through both thresholds with VDD up, and a second instance gets PVDD first and VDD 100 µs later.

| figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| rising threshold | 2.700 V | 2.701 V | 2.710 V |
| falling threshold | 2.658 V | 2.657 V | 2.669 V |
| falling threshold, 8 samples | 2.645 to 2.661 V | 2.644 to 2.660 V | 2.657 to 2.674 V |
| VDD current | 0.90 µA | 0.60 µA | 1.33 µA |
| PVDD current | 1.19 µA | 0.99 µA | 1.43 µA |
| highest `ok` during the VDD ramp | 95 mV | 128 mV | 53 mV |
| lowest `ok`, PVDD first | 1.20 V | 1.08 V | 1.32 V |

A run with ramps four times slower moved both thresholds by less than 2 mV. The falling threshold lies 100 mV or more below the 2.9 V that PVDD reaches in the ripple test at 3.0 V, and 90 mV above the lower end of its range. `ok` rises to about a tenth of VDD while VDD itself is still below 0.45 V. That is far below the logic threshold, but the search logic must still not act on `ok` before `rst_n` is released on a settled VDD.

## Start-up of the first cut

In the first cut the start-up sink was an L 0.5 µm device, `start` had no capacitor to VDD, and the device that holds the first stage low was four times wider. `start` stayed high in some mismatch samples at ss_cold, which held the first stage low and moved the falling threshold up to 2.95 V, and in one sample `ok` never rose. The PVDD-first instance also stopped on "timestep too small" at the kick of the start-up in some runs at ss_cold. We lengthened the sink to L 2 µm, added the capacitor and narrowed the holding device to W/L 1, which also took 17 mV off the threshold at ff_hot. With these, every run above ended, and so did eight more samples at ss_cold on each of three other seeds. The cause of the stops in the first cut was not traced further.
