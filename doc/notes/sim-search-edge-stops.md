# Stops at the decision edges of the search (not reproduced)

The search decides a bit at the rising clk edge that ends each HOLD period. With reset released at 3 us, these edges fall at 9.31, 13.22, 17.13, 21.03 and 24.94 us. At each of them short1 is asserted, the bit under trial is kept or cleared and the clock of cal_cmp falls. The search hands over to the loop one period later, at 26.24 us, where short23 and cal fall and en rises (cal_done crosses vdd/2 at 26.245 us in samples 5 and 6 below). The stops recorded at 24.94 us therefore sat on the last decision edge, not on the hand-over, and the stop at 9.31 us on the first one.

## Runs with the fixed part at 40 units

We ran the ripple testbench at ss_cold through `signoff sim` and scratch copies of its generated deck (`build/work/handover-ripple-sscold`). The offset samples are copies of the same deck with the ripple amplitude at 0, a 50 us stop time, the kit's mismatch sections and the sample's seed, which is how the offset testbench draws its samples. int1_core is the extracted layout in every run and the other cells are schematics.

| run | code | result |
| --- | --- | --- |
| ripple, nominal (`signoff sim signoff/dogla.toml ripple --corner ss_cold -j 1 --out build/work/handover-ripple-sscold`) | 4 | past 24.94 and 26.24 us, stop at 34.89 us with the loop running, node `xdut.gp` |
| offset, sample 5, to 50 us | 4 | no stop, offset -3.31 mV |
| offset, sample 6, to 50 us | 4 | no stop, offset -10.13 mV |
| offset, sample 7, to 50 us | not saved | no stop, offset -0.76 mV |

The offsets come from `dogla.post.offset` on the scratch output. A dump of every node of the nominal copy from 24.0 to 25.2 us had its shortest steps (0.16 ps) at 24.94058 us, the end of the clk source edge, and the run went on. In the 42-unit copy below, the nodes that moved at those steps were the clock phases of cal_cmp, while nothing else moved fast.

## Earlier fixed parts

Scratch copies with the fixed part of cap_trim and of the extracted int1_core set back to 42 units (nominal to 25.3 us, code 3, and sample 7 to 9.7 us) and to 44 units (nominal to 25.3 us, code 1) also ran through the edge that had stopped them. The stops of the earlier run depend on details of that tree that these copies do not restore, so we found no node to mend. Nothing was changed in the circuits.

## Stop with the loop running

The ripple run at ss_cold now stops 8.6 us after the hand-over, and a scratch copy of its deck stopped at the same time point. In the last points before the stop the gate driver and the bridge were static (gp near 0 V, out at 3.06 V), and only cmp_ct moved, with sp falling by 0.4 V within 0.7 ns as the comparator began a normal decision. This is the pattern of the loop stops described in `sim-ffhot-bridge-gate.md`. The dump also showed floating stack nodes that hold their charge, nstack1 and nstack2 of gate_drv at -0.175 V and fire_s and nand_n3 of cal_cmp at -0.11 V, but these stayed static through the dump. The cause of this stop is not found, so psrr at ss_cold still has no value.

## Not run

The loop testbench at tt was not run, because no circuit was changed. The offset testbench was not run through `signoff sim` with its samples, and the ripple run at ss_cold has no figure past its stop.

## Later runs

The two stops dumped in `sim-pivot-threshold.md` left NaN in the whole solution. The cal, offset and vddfirst decks now raise the pivot threshold, which ended most of the stops in the search.
