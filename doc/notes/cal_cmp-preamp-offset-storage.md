# cal_cmp: preamplifier with output offset storage

cal_cmp now has two resistor-loaded NMOS gain stages between the sampling network and the StrongARM latch. Each stage stores its output offset on the coupling capacitors behind it while clk is low, so the latch, the switches and the preamplifier itself no longer set the trip point. What is left is the ratio of the sampling capacitors. The ports are unchanged.

## Cause

The first version fed the sampling network straight into the latch. The network passes only 0.44 of the input difference, and the pmos pair alone (16 µm by 1 µm, 2.2 mV·µm in the kit) gives about 0.8 mV of differential offset at the latch, which is about 1.8 mV at the input. The latch and switch devices add more. In `signoff sim signoff/dogla.toml calcmp --corner tt -j 2 --out build/work/calcmp-base-tt` (schematic) every mismatch sample made 4 wrong decisions, the trip points that were found lay at 2.2 to 7.4 mV, and sample 7 stopped on 'timestep too small' at 6.59 µs.

## Circuit

| Stage | Devices | Operating point (tt) |
|-------|---------|----------------------|
| Input reset | transmission gates from inp, inn to tp | 0.56 V |
| Stage 1 | nmos pair 8u/0.5u, 100 kΩ rppd loads, 10 µA tail | gain about 8 |
| Coupling 1 | 150 fF to mid_p, mid_n, reset to tp | |
| Stage 2 | same as stage 1 | gain about 7 |
| Coupling 2 | 200 fF to lat_p, lat_n, reset to vss | |
| Latch | StrongARM with a pmos pair of 8u/0.5u | |
| Bias | 150 kΩ rppd into an nmos diode, 5 µA | |

The loads and the bias resistor are both rppd, so the drop across a load follows vdd minus a gate-source voltage and the stage outputs sit near 0.62 V at tt and 0.66 V at ss_cold. A ±2 mV step gives 1.0 mV at inp and inn and about 38 mV at the latch inputs at tt.

The inputs rest on tp rather than vss, because the nmos pair needs about 0.56 V on its gates. At 1.08 V an nmos switch alone is too weak at that level, so the resets are transmission gates. Their pmos halves turn off only near the top of their gate edge, so the swap waits for a long-channel inverter (about 1 ns) after the resets have opened.

Both stages stay biased while clk is low, since that is when the offsets are stored. The cell draws about 31 µA at tt in the calcmp testbench, where the first version drew 0.7 to 1.3 µA.

With the matching capacitors the difference at the latch is fixed when the input resets open, and every later movement of ap, an, tp and tn is common to both sides. A strong decision drives one latch input a few hundred mV below vss (-0.36 V with ap - an at -0.6 V) until its reset closes again in the next low phase.

## Sampling capacitors

The capacitors went from 12 µm to 18 µm squares (216 fF to 486 fF). The kit gives cap_cmim 1 % over the square root of its area in µm², so the threshold tp - tn moves with the ratio of the capacitors by about 0.056 % at 324 µm², which is 0.27 mV in sigma. The larger tops needed wider switches at ss_cold (`cal_cmp-top-plate-settling.md`).

## Results

All figures are from the schematic.

| Run | Corner | Wrong decisions | Trip point (mV) |
|-----|--------|-----------------|-----------------|
| build/work/calcmp-v2-tt | tt nominal | 0 | -0.04 |
| build/work/calcmp-v2-tt | tt, 8 mismatch samples | 0 in every sample | -0.46 to +0.40 |

The eight samples give -0.46, +0.35, -0.46, -0.46, -0.20, +0.40, +0.04 and -0.02 mV (sigma 0.35 mV). Three samples stop the bisection at exactly the same value, which we have not explained. The supply current is 30.4 to 31.4 µA over the samples.

| build/work/calcmp-v2-corners | ss_cold nominal | 0 | -0.54 |
| build/work/calcmp-v2-corners | ff_hot nominal | 0 | -0.20 |

The same ss_cold run went on into mismatch samples (no row asks for them). Samples 1 and 2 gave -0.45 and +0.84 mV, and sample 3 made 4 wrong decisions with its trip point at -2.82 mV. The remaining samples were stopped unfinished. We have not looked into sample 3.

## Start-up search and whole loop

| Run | Result |
|-----|--------|
| build/work/calcmp-loop-tt | runs to its end, calibration done at 26.2 µs, gain error -0.014 dB (main_tt met), 1 skipped pulse in 99 periods, idd 0.535 mA |
| build/work/calcmp-cal-tt | tt nominal runs to its end, code 15, tau error -1.38 % |
| build/work/calcmp-cal-ffhot | ff_hot nominal runs to its end, code 28, tau error -1.95 %, code margin 3 |
| build/work/calcmp-cal-sscold-mc | ss_cold nominal runs to its end, code 4, tau error -4.03 % (tau missed) |
| build/work/calcmp-cal-sscold-mc | ss_cold samples 1, 2, 3, 6, 7 and 8: codes 5, 5, 4, 4, 4 and 4, tau error -2.99, -1.47, -2.80, -3.23, -4.87 and -3.84 % |
| build/work/calcmp-cal-sscold-mc | ss_cold samples 4 and 5 stop on 'timestep too small' at 24.33 µs and 9.31 µs |

The skipped pulse is the one already listed under no_skip with the earlier comparator, and idd rose by the 30 µA of the preamplifier.

The ss_cold search now ends one code lower than the 40-unit fixed part would lead us to expect, so every time constant sits 1.5 to 2.5 % lower. The offset at ss_cold (-0.54 mV, about a twentieth of a code) is too small to explain this. We suspect the load on the integrator 1 outputs, which grew from two 216 fF to two 486 fF capacitors. That slows OTA1 and raises τ1 against τ2 and τ3, so a search that trims integrator 1 leaves the other two low. This has not been shown. The next step is to run the cal deck at ss_cold with 12 µm sampling capacitors, and with the comparator without a preamplifier in the same tree, and then to check the mismatch offset again. The kit figure above gives about 0.41 mV in sigma for 216 fF.

The two stops at 9.31 µs and 24.33 µs were not examined. 9.31 µs is the rising clk edge at which an offset run with the earlier comparator also stopped (signoff/pending).

The earlier planted fault (threshold switches XST1 and XST2 swapped) gave 4 wrong decisions at tt and ff_hot in the clean-clone sign-off run, but its calcmp run at ss_cold stopped on 'timestep too small' at 10.5 µs, so the fault was not counted as caught. It stays entered and listed in signoff/pending. A second planted fault ties XSU2 to tn instead of tp (`tests/faults/cal_cmp_threshold_net.patch`). In a scratch copy of the tree with it applied, `signoff sim signoff/dogla.toml calcmp --corner tt,ss_cold,ff_hot --samples 0` gave 4 wrong decisions at each corner and ran to its end. A second candidate slip, XST2 tied to tp, stopped at ss_cold (2.70 µs) in the same scratch test.

## Device voltage in the vdd-first run

The long-channel swap inverter overstresses its NMOS. A vdd-first run at ff_hot of this comparator in a copy of the tree without the output pad (`signoff sim signoff/dogla.toml vddfirst --corner tt,ff_hot`, `build/work/nopad-vddfirst`, schematic) gave 1.84 V across drain and source of XMK3N, over the 1.65 V rating, where the comparator without a preamplifier had peaked at 1.55 V. At tt the peak was 1.64 V. swap_n is driven only by the weak 0.5 µm by 1.5 µm inverter and carries the gates of the clk_p driver, so we suspect that the Miller charge of that driver pushes it beyond the rails. The waveform of swap_n was not examined. The clean-clone stress run at ff_hot later showed the mechanism (schematic, the stress bench of ff68ef8). swap_n was not pushed by the clk_p driver but by the swap inverter's own input: when rst_p rises by 1.3 V in about 0.1 ns, the channel charge of the 1 µm by 1.5 µm PMOS, which is still on, is dumped into swap_n, and the weak long-channel NMOS needs about 0.3 ns to take it back. swap_n reached 1.84 V at 20.383 µs while vdd stood at 1.32 V, and -0.47 V on the opposite edge.

We tried an RC delay ahead of a minimum inverter in place of the long-channel inverter: rppd of about 15 kΩ (0.5 µm by 29 µm) into about 100 fF of cap_cmim, which would hold the swap back by about 1 ns at every corner and cannot leave the rails. In a stress run at ff_hot of that tree (`signoff sim signoff/dogla.toml stress --corner ff_hot`, schematic) swap_n peaked at 1.3205 V. The run stopped on 'timestep too small' at 59.48 µs with the loop running; up to the stop, `dogla.stress` on its waveforms gave 1.644 V as the largest lv figure, gate to bulk of the latch PMOS XM1, whose gate the decision drives below vss. calcmp gave 0 wrong decisions at the three corners and -0.43 to +0.79 mV over 8 samples at tt.

In the clean-clone run of that tree (commit c018497, stopped by hand after 27 minutes) the cal deck at ss_cold stopped at the first or last decision edge (9.31458 or 24.9396 µs) in the nominal run and in samples 2, 4, 6 and 7, the loop at tt stopped at 20.42 µs, and five of the eight offset samples stopped. Sample 2 of the cal deck stopped at the same time point with and without the raised pivot threshold of `sim-pivot-threshold.md`. Before the change the same decks had stopped in 2 of 9 cal runs and ended the loop at tt, so we went back to the long-channel inverter, and the overstress stays listed (cal_cmp_swap_delay). We did not find why the RC delay makes the decision edge fail.

A 100 fF capacitor from each latch input to vss, tried with the RC delay, would have divided the dip below vss and left more margin to 1.65 V, but with it one calcmp sample (tt, sample 7) stopped at the firing of the latch, so we left it out as well.

We now slow the swap inverter with a capacitor instead of long channels. XMK3N and XMK3P keep their widths at 0.5 µm length, and XCS (cap_cmim, 8 µm square, about 97 fF) from swap_n to vss sets the delay and takes up the channel charge that the shorter PMOS releases at the rst_p edge. A third of the channel length leaves about a third of the charge, on a node several times larger. The swap now follows rst_p by 0.75, 0.95 and 1.44 ns at ff_hot, tt and ss_cold, against 0.53, 0.56 and 0.67 ns with the long-channel inverter, measured at half supply on the vdd-first waveforms of a run with the 100 ns maximum step, in which swap_n stayed between -0.021 and 1.342 V at ff_hot.

| run (schematic, extracted int1_core) | result |
| --- | --- |
| vddfirst at ff_hot, tt and ss_cold, 10 ns maximum step (`signoff sim signoff/dogla.toml vddfirst --corner tt,ss_cold,ff_hot`) | 1.632, 1.521 and 1.477 V, each at gate to bulk of the latch PMOS XM1 or XM2; load current 7.1, 5.5 and 1.6 µA |
| calcmp at tt, 8 mismatch samples | 0 wrong decisions in each, trip points -0.45 to +0.32 mV |
| calcmp at ss_cold and ff_hot, nominal | 0 wrong decisions, trip points -0.54 and -0.18 mV |
| cal at tt, ss_cold and ff_hot, nominal, 100 ns maximum step | codes 15, 4 and 28, tau error -1.38, -4.03 and -1.95 %, as with the long-channel inverter |
| cal at ss_cold, nominal and 8 samples, 10 ns maximum step | see `sim-newton-runaway.md` |

The new worst lv figure at ff_hot is the dip of lat_p below vss at a strong decision, 18 mV under the 1.65 V rating. The vdd-first run at ss_cold of this cell stopped on 'timestep too small' at 24.9396 µs, a decision edge of the search, with the 100 ns maximum step of the benches at the time. With the 10 ns maximum step of the search decks (`sim-newton-runaway.md`) it ran to its end, with the figures above.
