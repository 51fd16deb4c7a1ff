# hbridge: out pin had no pad or ESD clamp

The out node of the loop and driver benches held only the drains of the two bridge devices. In every dead time the coil drives out beyond a rail, and with nothing but the body diodes to catch it, out rose 1.3 V above pvdd. The kit's hv devices carry their body-diode current through the PSP bulk network, so the internal bulk node of the bridge PMOS followed out to about 1 V above pvdd. A real output pin has a pad and primary ESD diodes, which take part of this current.

We placed the pin at the dogla level, beside the bridge:

| device | count | connection | reason |
| --- | --- | --- | --- |
| diodevdd_4kv | 2 | out to pvdd | primary clamp beside the PMOS body diode |
| diodevss_4kv | 2 | vss to out | primary clamp beside the NMOS body diode |
| cap_cmim 8.2u x 8.2u | 1 | out to vss | 100 fF for the pad plate, which the kit's bondpad model leaves out |

The driver bench carries the same devices at its out node, so the dead time and the out swing are measured on the pin as it sits in the chip.

## Results

All figures are from the schematic.

| run | out peak above pvdd | out low | PMOS internal bulk, max |
| --- | --- | --- | --- |
| driver deck at ff_hot, 10 % duty, without pad | 1.27 V | 0.009 V | 4.58 V |
| same deck with pad | 0.89 V | 0.009 V | 4.53 V |
| loop bench ff_hot with pad, 30 to 45 us | 0.84 V | -0.90 V | not saved |

The 10 % duty rows come from a scratch copy of the ff_hot driver deck of `signoff sim signoff/dogla.toml driver --corner ff_hot` with the PWM source replaced by a 136 ns pulse every 1.302 us, run to 12 us. The loop row is from build/work/bridge-loop-ffhot-pad (it stopped at 45.38 us, see `hbridge-loop-stop-pmos-on.md`).

The dead times in the driver bench are unchanged by the pad (build/work/bridge-drv-pad against build/work/bridge-drv-ffhot-before):

| corner | dead_rise_ns | dead_fall_ns |
| --- | --- | --- |
| tt | 4.82 | 4.40 |
| ss_cold | 5.86 | 5.05 |
| ff_hot | 3.95 | 3.86 |

The clamp does not remove the 'timestep too small' stops of the running loop. Those are described in `hbridge-loop-stop-pmos-on.md`.

## The skipped pulse at tt

The one skipped pulse that the loop at tt gave without the pad was no missing pulse. In build/work/calcmp-loop-tt (schematic, no pad) the rising edge of out at 116.06 µs stalled at 1.71 V, just above pvdd/2, fell back to 1.35 V and then rose to the rail, so the count saw two rising crossings in one input period. With the pad, the loop at tt gave 0 skipped pulses in build/work/bridge-loop-tt-pad and in the clean-clone sign-off run. The pad's diodes also appear as the trouble element of several search-edge stops in that run (`sim-search-edge-stops.md`, signoff/pending).
