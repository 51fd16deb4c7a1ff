# sum_net: the summing resistors as series segments

Every 318 kΩ unit of sum_net is a strip of rppd, 2 µm by 2461 µm, with about 0.57 pF to substrate. The kit model puts half of that capacitance at each terminal, so a unit drawn as one device passes a step on x, xb or out to the summing node at once. The real strip is a distributed RC line and delays its current by tens of nanoseconds. That delay sits in the loop beside the comparator and driver delays, and the schematic did not show it.

## Delay of one unit

The segments bench drives five units from x of a level shifter and in_replica, each into a 60 pF MIM capacitor that stands in for the virtual ground. It prints the time from x crossing half of pvdd to half of the settled current, for one device, for the unit as drawn in sum_net, and for 4, 8 and 16 equal segments.

| delay to half current (ns), `signoff sim signoff/dogla.toml segments --corner tt,ss_cold,ff_hot` on commit b798ad6, schematic | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| one device | 0.005 | 0.006 | 0.004 |
| 4 segments | 22.96 | 25.16 | 20.83 |
| 8 segments, as drawn | 24.59 | 26.94 | 22.32 |
| 16 segments | 25.08 | 27.47 | 22.76 |
| drawn against 16 (`drawn_gap_pct`) | -1.92 % | -1.91 % | -1.93 % |

The ss_cold corner takes the kit's res_wcs section (286 Ω per square against 260 at tt), so its units have the longest RC. Four segments fall 8.4 % short of sixteen at ss_cold, and eight come within 1.9 % at every corner, so eight is the fewest within 5 %. The own row segments_drawn holds the drawn unit within ±5 % of sixteen segments.

## What we changed

sum_net now has a subcircuit `sum_resistor` of eight rppd devices of 307.625 µm in series, one per straight run of the serpentine. Every 318 kΩ unit of the network uses it, not only those on x, xb and out, so the ratios between the paths stay as they were. These are the inputs from x, xb, mid and out, the two units each of the 2R paths to pvdd and vss, and the four calibration branches. Rcm (873 µm) stays one device.

Each extra device adds the resistance of its two heads, 245 Ω in all for a unit. The DC operating point of one unit (a scratch ngspice deck with the kit model, 0.87 V at the far end) gives the eight-segment unit 0.077 % above one device at tt (0.074 % at ss_cold, 0.080 % at ff_hot). R2 in integ2 and R3f in lpf stay one device each. They carry v1 and the output of the low-pass, not x, xb or out, and the 0.077 % lies far inside the trim. Their own strips are not segmented yet.

## The cal bench fits

With the segmented network the cal bench at tt read τ3 4.9 % long and K2 1.005 (before: 0.971), so the tau row failed at +4.93 %. The waves of v3 differ from the run before by a shift of about 30 ns. The fits have no delay term, and the low-pass fit separates K2·∫e from the free slope only at the corners of the step, where a lag of 10 ns moves τ3 by about 2 %.

The cal bench therefore stepped one more `sum_resistor` from mid into a source at the summing level, and the post delayed the error by the mean lag of its current behind mid before the fits of both filters, printed as `unit_lag_ns`.

| cal bench, `signoff sim signoff/dogla.toml cal --samples 0`, schematic | code | τ1 (µs) | τ3 (µs) | K2 | worst error | unit_lag_ns |
| --- | --- | --- | --- | --- | --- | --- |
| tt, before (commit e34cd46) | 15 | 3.1912 | 3.1874 | 0.971 | +0.33 % | |
| tt, segmented, fit without the lag (scratch copy of the working tree before b798ad6) | 14 | 3.1649 | 3.3400 | 1.005 | +4.93 % | |
| tt, segmented (commit b798ad6) | 14 | 3.1551 | 3.1518 | 0.972 | -1.41 % | 29.3 |
| ss_cold, segmented (commit b798ad6) | 4 | 3.1696 | 3.1571 | 0.969 | -2.11 % | 32.0 |
| ff_hot, segmented (commit b798ad6) | 28 | 3.1706 | 3.1813 | 0.971 | +0.41 % | 26.7 |

The time constants and errors in this table come from the step fits, which read τ1 low (`cal-bench-time-constants.md`), and are withdrawn; the codes stand. The cal bench now reads the stages from tones, whose magnitudes do not depend on the lag, so the probe unit is gone. At the fixed code, τ3 read 3.2156 µs against 3.2168 µs before, so the lag accounted for the change. ss_cold and ff_hot end at the codes of the README run of d699937 (4 and 28, with -2.04 % and -0.61 % there). The search at tt now ends at code 14 instead of 15. τ at the middle code moved by only 0.07 % (+3.86 % against +3.80 %), so the cause of that step is not established. One candidate is the capacitance on the summing nodes, now about an eighth of the strip capacitance that they carried before, because it sets part of the lag of OTA1 behind the ramp that the search reads. We have not checked it.

## Loop delay

The loop bench saves v2 and v3 and prints `loop_delay_ns`, the time from the summed differential input of cmp_ct crossing zero to `out` crossing half of pvdd. It is the mean of the median over the rising edges and the median over the falling edges in the window (`measure.loop_delays`). An out edge is paired with the last crossing of its own sense within a quarter of the carrier period, with no crossing of the other sense in between. Edges that can't be paired are left out of the medians and counted in `loop_delay_unpaired`, and the post fails if fewer than half of the edges of either sense pair up. It leaves out the resistor delay above, which the budget counts on its own.

The full loop bench runs 50 to 100 minutes per corner and was not run. A scratch copy of commit b798ad6 with the loop deck stopped at 45 µs and the window set to 29 to 44.5 µs (10 input periods after cal_done at 19.7 µs) gave at tt:

| shortened loop run at tt, schematic | figure |
| --- | --- |
| loop_delay_ns | 13.16 |
| loop_delay_rise_ns | 14.40 |
| loop_delay_fall_ns | 11.91 |
| skipped_pulses | 0 in 10 periods |
| cal_done_us | 19.73 |

The comparator and driver together take about 13 ns, so the 25 ns of one summing unit at tt is about twice that. The gain figure of this run is meaningless, because 15 µs is a fraction of a 10 kHz period.

## Other benches

The noise bench at tt gives 70.598 µV on commit b798ad6 against 70.569 µV on e34cd46, and nopower on b798ad6 gives the same peaks as before (10.3, 8.0 and 13.4 mV on the lv nodes). core_ac holds int1_core alone and does not carry sum_net. The offset, ripple, stress, vddfirst and full loop runs were not made with the segmented network.
