# Newton iterates that leave the rails and turn to NaN

The stops on "timestep too small" in the power path behave as a rate (`power-soak.md`). To see what the simulator does at a stop, we reran stopped runs with a probe that prints node voltages at every Newton iteration. The probe is a Verilog-A device without current (`benches/newton_probe.va`, built with OpenVAF), and `make probe` (`dogla/newton_probe.py`) places it on a copy of a signoff run folder and lists, for each watched node, the iterate farthest outside the rails and the first NaN. In the two power runs below the probe moved nothing: each stopped at the same instant and after the same number of accepted points as without it. In the loop run at ss_cold of the same CI, which stopped at 97.36 µs, the probe did move the stop, as any added device may: the probed run passed 110 µs and was then stopped by hand, so the loop has no record here.

## What the iterates show

The runs below are the power bench (seed 1) of the clean-clone CI of d699937, whose netlist is that of e34cd46, probed with `make probe`.

| run | last accepted point | the failing step | farthest iterates | then |
|---|---|---|---|---|
| power, tt, stop at 113.976 µs | 113.9780 µs: `q` at 0.47 V on a slow input edge, the bridge NMOS on, `out` 0.020 V, `gp` and `gn` 3.3 V | 7.9 ns, to 113.9859 µs, across which the output level shifter flips | gp1 −7.8 MV, gpx −62 kV, gny −2.0 kV, nb of the level shifter 201 V, `gp` −99 V, `gn` −87 V, `out` 55 V | NaN on gny in the same step |
| power, ss_cold, stop at 59.697 µs | 59.6971 µs: `q` falling through 0.89 V, the bridge PMOS on, `out` 3.01 V, `gp` 0 V | 4.0 ns, to 59.7011 µs, across which the level shifter flips back | drv 2.0e8 V, na −5.6e7 V, gp1 5.0e7 V, `gp` −1.4e6 V, `out` −1.9e4 V | NaN on na in the same step |

In both runs the converged waveform lies inside the rails up to the last accepted point, and nothing unusual happens in the circuit there: one input edge, which the level shifter, gate_drv and the bridge answer as on every other edge. ngspice takes a step of several nanoseconds across the instant at which the level shifter's latch regenerates, Newton diverges within that step, and the iterates run to megavolts on nodes whose devices are PSP (OSDI) models. Once an iterate is NaN, every shorter step that ngspice tries starts from it, so each retry fails at once, the step is cut by 8 again and again, and the run ends at a step of 1.25e-20 s. The device that ngspice names in the stop message (an ESD diode, its substrate diode, `pvdd`) is only the first whose convergence test sees the NaN, which is why the named place of a stop changes with every detail of the netlist.

This explains what the earlier records found: the stops need an edge of the level shifter inside a long step (the power stage alone stopped under input edges of 2 to 40 ns and ended under 1 ns edges), they move with every change of circuit or settings, a 1 ns step cap or trtol 1 remove some of them and not others, and clamps that keep the body diodes out of conduction lower the rate without bringing it to zero.

## Consequence

The stop is in the simulator's handling of a diverged Newton iteration on PSP devices, not in the circuit, whose waveform up to the stop stays within the rails. The rows whose runs stop this way stay in `signoff/pending` with reasons that begin with "tool:", name what was seen here and name the own check that stands in.
