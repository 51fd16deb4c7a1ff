# ota_lp: single-stage folded cascode for the summing low-pass

`ota_lp` is a single-stage fully differential folded cascode again. It replaces the two-stage Miller version of `ota_lp-loop-gain.md`. R3f stays equal to R (318k rppd, 2u by 2461u) and the stage accepts K2 = gm/(gm + Gin), with Gin = 3/R + 1/Rcm, about 5.8/R. Only the output conductance Go moves the pole, so the stage is built for a low Go and a common-mode sense that draws no current from the outputs.

## Design

- NMOS input pair, 200u/1u in 20 fingers, at 40 uA a side (16 tail units of the 5 uA from `ib`). The pair runs near weak inversion, so gm tracks the bias current. L 1u halves the drain conductance of a 0.5u pair, which otherwise took 20 to 25 % of the signal current away from the cascode at the fold node.
- PMOS fold sources at 57 uA, all of it copied from the common-mode diode (11.5 units in 2u fingers). With the pair starved the loop can still turn the sources off, so reset cannot latch the outputs at a rail (`ota_int-reset-latch.md`).
- PMOS cascodes (72u/1u) and NMOS cascodes (24u/1u) over 15 uA NMOS sinks. The sinks cover the 10 uA that one 3.3 V input edge pushes through 318k, with 5 uA to spare at 5 uA of bias.
- 2 pF cap_cmim from each output to vss. It sets the differential crossover near 27 MHz, below the fold-node pole, and the common-mode crossover near 4 MHz.
- Common-mode sense on two degenerated pairs (outp against vcm, outn against vcm), each with 150k of rhigh between split 2.5 uA tails. The vcm devices feed the diode that the fold sources copy, which gives the loop its sign.
- The common-mode diodes sit under a replica of the fold cascode, so they see the same 0.2 V as the fold sources.
- The fold nodes sit 0.16 to 0.25 V below vdd. That keeps the pair in saturation at the crossing ff, 85 C, VDD 1.08 V, where the summing node sits at 0.88 V.

The OTA draws 129 uA from vdd at tt, 82 uA at ss_cold and 198 uA at ff_hot, plus the 5 uA that enters `ib`. These figures come from scratch transients after start-up (see below). The current follows the bias reference, which gives 5.07 uA at tt, 3.36 uA at ss_cold and 7.60 uA at ff_hot into a 0.45 V load (scratch transient of `bias`).

## Figures

`benches/ota3_ac.sp` uses the real `bias` cell, the real `sum_net` with x, xb and out at pvdd/2, and `lpf` with its cap_trim at the middle code (10000). `tau3_us` is read from the magnitude of the stage response (outp - outn)/(x - out) where it passes -3 dB, and `k2` is the same response at 1 Hz. `gm_ms` is the transconductance per side with both outputs held at vcm. The table below was printed by `signoff sim signoff/dogla.toml ota3_ac --corner CORNER` on the schematic, with the fixed part of cap_trim at 42 units (7.1 pF). The two crossings were run with `--at vdd=...`, so pvdd stays at the corner's value (3.0 V at ss_cold, 3.6 V at ff_hot).

| corner | loop_gain_db | gm_ms | k2 | tau3_us | pm_deg | cm_pm_deg |
|---|---|---|---|---|---|---|
| tt | 32.5 | 0.922 | 0.9720 | 3.145 | 77.5 | 70.2 |
| ss_cold | 31.9 | 0.749 | 0.9685 | 3.778 | 79.0 | 76.8 |
| ff_hot | 32.7 | 1.084 | 0.9729 | 2.577 | 76.6 | 61.6 |
| ss, -20 C, VDD 1.32 V | 33.4 | 0.882 | 0.9728 | 3.778 | 77.9 | 78.1 |
| ff, 85 C, VDD 1.08 V | 30.8 | 0.957 | 0.9675 | 2.577 | 77.9 | 60.6 |

The following figures come from scratch copies of these run decks (schematic, same corners). R3f·C3 is the rppd and cap_trim alone at the stage's DC levels. Go, the output CM, the crossovers and the broken-loop margin were taken with the earlier 44-unit fixed part, which only scales C3.

| corner | R3f·C3 at code 16 | tau3 against R3f·C3 | Go | output CM against vcm | differential crossover | CM crossover | CM margin with the loop broken at the sense gates |
|---|---|---|---|---|---|---|---|
| tt | 3.150 us | -0.14 % | 0.52 uS | -1.2 mV | 26.9 MHz | 3.7 MHz | 78.3 deg |
| ss_cold | 3.779 us | -0.03 % | 0.36 uS | -6.2 mV | 21.6 MHz | 2.6 MHz | 87.1 deg |
| ff_hot | 2.584 us | -0.25 % | 0.76 uS | +4.4 mV | 31.8 MHz | 5.3 MHz | 67.2 deg |

- K2 sits at 0.968 to 0.973. Against gm/(gm + Gin), it also loses G3/gm (about 0.3 %), because R3f is part of the summing node, and 0.16 % in the T-switch of the input path.
- Go shortens the pole by Gin·Go·R3f/gm, 0.3 to 0.4 %, and the pole lies within 0.25 % of R3f·C3 at every corner. A step of 40 mV on x in a scratch transient at tt settles with 3.138 us, 0.2 % from the bench figure.
- The phase of the stage carries the lag of the C3 feed-through as well. Read where the phase passes -45 degrees, the same response gives 3.178 us at tt, 1.0 % long, which is why the bench reads the magnitude.
- `cm_pm_deg` in the bench is taken from the closed-loop response to vcm. The broken-loop figures (Tian injection between each output and its sense gate, on a copy of the cell with the sense gates brought out) are 5 to 10 degrees higher, so the bench figure is the conservative one.
- The feed-through of an input edge through C3 adds about C3/gm to the loop delay: 11 ns at tt, 15 ns at ss_cold and 8 ns at ff_hot.

## Large signal and start-up

One scratch deck per corner holds three copies of `lpf` at code 16, fed by the real `bias` and `sum_net`. VDD and pvdd ramp from 0 over 10 us, reset is held until 15 us, and the run ends at 40 us. These decks still had the 44-unit fixed part of cap_trim.

- A: x and xb switch at 768 kHz through 1 kΩ and out follows x 50 ns later. Every node then sees the 10 uA edges of the running loop.
- B: static network, with a 768 kHz square of ±5 uA into sp and its inverse into sn, a 10 uA step at each node on every edge.
- C: static network, for the supply current and the start-up.

| corner | B: v3 differential | B: summing-node difference | B: output CM against vcm | A: summing node sp | A: v3 differential | C: output CM in reset | C: output CM after release |
|---|---|---|---|---|---|---|---|
| tt | ±0.31 V | ±13 mV | -2.0 to -0.8 mV | 0.785 to 0.861 V | ±29 mV | +34 mV | -1.2 mV |
| ss_cold | ±0.29 V | ±17 mV | -7.2 to -5.8 mV | 0.714 to 0.779 V | ±24 mV | +32 mV | -6.2 mV |
| ff_hot | ±0.35 V | ±11 mV | +3.9 to +4.8 mV | 0.858 to 0.941 V | ±36 mV | +34 mV | +4.4 mV |
| ss, -20 C, VDD 1.32 V | ±0.29 V | ±14 mV | +2.2 to +3.5 mV | 0.734 to 0.800 V | ±23 mV | +13 mV | +2.8 mV |
| ff, 85 C, VDD 1.08 V | ±0.34 V | ±13 mV | -3.4 to -1.5 mV | 0.838 to 0.920 V | ±36 mV | +48 mV | -1.9 mV |

- In B, each output ramps by the 5 uA·T/2/C3 of an ideal integrator (about 0.16 V), and the summing nodes stay within 17 mV of each other, so the stage does not slew.
- In C, the outputs follow vcm up the ramp at every corner once vdd passes about 0.7 V. In reset they sit 13 to 48 mV above vcm, because the reset switches tie them to the summing nodes. After release they settle within about 3 us, the pole of the stage. No corner latched.

## Open points

- The VDD current is 129 uA at tt against the 120 uA planned. The pair needs 40 uA a side at 5 uA of bias to keep gm above 0.7 mS at ss_cold, where the reference gives only 3.36 uA. A flatter reference over corners would let the tail come down to 70 uA.
- At ss_cold the fold sources have 0.157 V across them against a saturation voltage of 0.144 V. The pcas diode is set for the crossing ff, 85 C, VDD 1.08 V, where the pair needs the headroom.
- The cal bench was run once at tt with this stage (`signoff sim signoff/dogla.toml cal --corner tt`, schematic, which also ran its 8 mismatch samples). The search ended at code 12, and `tau_err_pct` was -10.4 %. At the fixed code 10000 it printed τ1 3.263 us, τ2 3.142 us, τ3 3.023 us (`fixed_tau3_gap_pct` -7.4 %) and `fixed_k2` 0.958. That τ3 is 3.9 % below the step response above. The lpf of that bench is released from reset 1.3 us before the step, and its fit moves from 3.02 to 3.09 us (k2 from 0.958 to 0.970) when the window starts 0.45 us later, so part of the gap is the release transient. Three of the 8 samples stopped on 'timestep too small' near 20 us.
- The loop and the other whole-loop benches were not run with this stage, so the loop delay with the C3 feed-through still needs a run.
