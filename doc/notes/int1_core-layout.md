# int1_core layout

`layout/int1_core.py` draws the first-integrator core on the kit's PCells (SG13_dev) with plain rectangles and vias, and `make build/layout/int1_core.gds` writes the GDS. Its own sign-off configuration is `signoff/int1_core.toml` (kind analog), and `doc/int1_core.png` is made from the GDS by `make doc/int1_core.png`.

![int1_core](../int1_core.png)

## Floorplan

The cell is 387.5 µm wide and 507.3 µm high (signoff's area figure 196,569 µm²).

- The capacitor array of both cap_trim sides fills the lower left. The transistor rows sit above it, right-aligned against the spine bundle, and the passives of ota_int lie right of the spines.
- Every net has one vertical Metal4 spine in the bundle. Each transistor row has a source and drain channel below it and a gate channel above it, with one Metal3 track per net. Metal2 stubs drop from each strip and each gate contact to their track, and each track runs right to its spine. The passives reach their spines on Metal5 and TopMetal1 links.
- The nets of the a and p half are kept on one side of the shared nets, and those of the b and n half on the other, in every channel and in the bundle. Supplies sit between them.
- Every row has its own guard ring: ptap to vss around the NMOS rows, ntap to vdd in the NWell around the PMOS rows. Dummies are tied to the ring's supply on all terminals.
- The ports are labelled on Metal4 (pin layer) at the top of their spines.

| row, from the array up | contents |
| --- | --- |
| 1 | cap_trim NMOS switches and bit inverters, both sides |
| 2 | cap_trim PMOS switches and bit inverters, reset PMOS (XRIP, XRPN, XRPP) |
| 3 | MB2/MB3 (B2 B3 B3 B2), cascodes MPA/MPB (A B B A), output PMOS M5A/M5B (A B B A) |
| 4 | fold sources MCA/MCB with the CMFB loads MC3/MC4, mirror symmetric about MC3 (6 + 6 + 2 + 2 fingers), and MB6 |
| 5 | MNA/MNB and MC1/MC2 (A B B A each), MB4 and the reset NMOS |
| 6 | input pair M1/M2, 12 fingers each in A BB AA BB A with dummies at both ends |
| 7 | sink stacks MSA1 to MSB4 (A B B A A B B A by stack), tail and bias units about MB0/MB1/MB5, output sinks M7A/M7B balanced about a middle dummy |

Each matched pair has its centroid at its group's centre. The five-finger output sinks cannot be mirrored, so they are placed as A B B A A D B B A B A, which puts both centroids on the middle dummy.

The capacitor array has 12 rows of 13 units inside a ring of dummies. The rows hold one side each, in P N N P blocks, so the rows of a side pair up under a mirror about the middle line, and units within a row are placed in mirror pairs about the centre column. The fixed part and bits 1 to 4 of both sides have their centroid exactly at the array centre. The single LSB unit has no partner and lies half a row pitch (N side) or one and a half (P side) from the centre in y. Unused places become dummies. Every dummy has its bottom plate tied to its row's top plate, so LVS drops it as a shorted device. The number of fixed units and the unit's side are constants at the top of the script, and the plan picks the row and column counts from them. The script was also run with 40 and 47 fixed units against matching scratch schematics, and both were DRC clean and matched.

The top plates of a row are joined by a 2 µm TopMetal1 bar to a TopMetal1 spine, the P side at the left of the array and the N side at the right, because a full-height strip lay over the rims of the bottom plates. The bottom plates drop on Metal5 stubs into Metal4 tracks in the channel below each row. Note that the bottom plate carries the summing node (sp, sn) and the top plate the output, as the first terminal of cap_cmim in cap_trim requires.

## Sign-off results

From `signoff run signoff/int1_core.toml` (folder build/signoff/int1_core), with 42 fixed units as in the current cap_trim.spice. The run ended in SIGNOFF PASS after 11 s of wall time and 25 s of CPU time.

| check | result |
| --- | --- |
| drc | zero errors in the kit's KLayout deck (density and antenna rules not run) |
| lvs | 233 devices and 14 ports match |
| pex | 3468 fF of wiring capacitance, capacitance only |
| core_gain (core_ac, extracted) | 86.28 dB at tt, 88.28 dB at ss_cold, 80.34 dB at ff_hot (limit 60 dB) |
| faults | tests/faults/int1_core_sink_stack.patch caught by lvs |

| net | extracted wiring capacitance | largest part |
| --- | --- | --- |
| outp, outn | 451 fF | 281 fF and 256 fF to vss |
| sp, sn | 426 fF, 436 fF | 190 fF and 215 fF to vss, 81 fF and 74 fF to the bank4 node |
| sp to outn, sn to outp | 59 fF | in parallel with the trim capacitor (about 0.6 % of 10 pF) |
| OTA inner nodes | 43 to 70 fF | to vss and vdd |

We ran `ota1_ac` on the extracted core from a scratch copy of signoff/dogla.toml that adds the core's layout key (build/work/layout/dogla_layout.toml, runs ota1_ext6_CORNER), and on the schematic with signoff/dogla.toml (runs ota1_sch_CORNER). The schematic figures equal the Tian figures of the earlier bench to 0.1 dB and 0.1°.

| figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| gain_db, schematic / extracted | 86.26 / 86.27 dB | 88.29 / 88.27 dB | 80.33 / 80.34 dB |
| pm_deg, schematic / extracted | 72.9° / 68.9° | 77.7° / 73.4° | 70.1° / 66.4° |
| cm_pm_deg, schematic / extracted | 62.0° / 55.1° | 67.3° / 60.8° | 58.0° / 51.2° |

offset_mv is zero within 1e-7 mV on nominal devices at all three corners, since the core and its loads are symmetric. It has not been run with mismatch samples, because no row of ota1_ac carries samples.

## Design failures met while drawing

- **Sink stacks drawn twice.** The sink row first built its second half by mirroring the first, which named MSA1 to MSA2 again. LVS found 41 NMOS against 45 and sinka1 joined to sinka3. The row now lists MSA4, MSB4, MSB3 and MSA3 by name. This slip is kept as the planted fault.
- **N-side top plates open.** The TopMetal1 link from the N spine to the outn spine was drawn from the wrong end and missed its TopVia1, so LVS saw the N top plates on a net of their own. The link now spans both ends.
- **Via1 and contact rules.** Via1 sat 5 nm from the end of the source and drain strips (V1.c, V1.c1), and ring contacts met at the corners (Cnt.b). The via count now leaves 0.15 µm at each end, and the ring's vertical sides skip their end contacts.
- **Coupling between complementary nets.** The first extraction, with tracks and spines in alphabetical order at 0.6 µm and 0.9 µm pitch, had 100 to 200 fF between folda and foldb, firsta and firstb, cmfb and cmref, outp and outn, and sp and sn. On that layout ota1_ac at ff_hot gave 58.6° differential and 44.9° common-mode phase margin, under the 45° limit. Keeping the halves apart, widening the pitches to 1.0 µm and 1.6 µm and right-aligning the rows brought the cross terms under 20 fF and the margins to the figures above.
- **Loop gain of a core with its feedback inside.** The core cannot be cut at the OTA gates, so ota1_ac now injects differential current once at the inputs and once at the outputs. The plain product of the forward and return transfers approaches one at high frequency through the feedback capacitors and gave a meaningless 24.7° at tt. The bench now forms the return ratio of the amplifier from the two-port, taking the reverse transfer as passive, which matches the Tian figures on the schematic.
- **Offset break.** A differential break with a gain of 1000 settled on a false operating point (-1634 mV, gain 28.9 dB). A unity break leaves an output of only the offset over the gain, which is enough.
