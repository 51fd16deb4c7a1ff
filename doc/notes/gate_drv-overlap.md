# gate_drv: overlap of the bridge gates

gate_drv grants a device only after the other gate has been seen off for the RC delay of its sense (15 kohm and 294 fF). In the landed driver that delay acted on both edges of the sensed gate, and a grant depended on the other gate alone. Two cases turned both bridge devices on at once:

- At the enable edge with `drv` low, the NMOS was requested, and when `drv` rose 0.5 ns later the PMOS was granted at once, because the NMOS gate had not yet passed the sense inverter. The offset run of sample 7 at ss_cold stopped 48 ns after such an overlap (finding 22).
- A runt request, from an input pulse or gap about as long as the grant delay, pulled a gate past its device threshold but not past the mid-rail trip point of the sense inverter, so the other side was granted while the runt still conducted.

## Fix

Each request now has two more conditions and one clear:

- Each NAND takes the other side's request as a fourth input (`gny` into the PMOS request, `gpx` into the NMOS request), so the two requests can never be active together.
- While one side is requested, the RC node of its sense is cleared at once (XMCN from `gny`, XMCP from `gp1`), three stages before its gate moves. The RC delay then acts only when that gate turns off again.

The dead times in the driver bench stay inside 3 to 8 ns:

| driver bench (`signoff sim`, schematic) | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| dead time, rising and falling, before | 4.88, 4.44 ns | 5.94, 5.10 ns | 4.02, 3.91 ns |
| dead time, rising and falling, with the fix | 5.01, 4.57 ns | 6.08, 5.23 ns | 4.14, 4.04 ns |
| delay to `out`, rising and falling, with the fix | 7.57, 7.23 ns | 9.08, 8.50 ns | 6.58, 6.45 ns |

## What the power bench shows

The power bench prints `gate_gap_ns`, the shortest time from one device turning off (its gate within 0.7 V of its source) to the other turning on, over every edge of its seeded pattern, and minus the overlap where both conduct.

| power bench, seed 1 (`make soak`, schematic) | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| landed driver | stops at 128.65 µs | stops at 64.88 µs | -0.80 ns |
| sense cleared when the other gate rises | -0.70 ns | stops at 64.88 µs | -0.80 ns |
| requests cross-coupled, sense cleared from the request | stops at 113.98 µs | stops at 59.70 µs | +2.73 ns |

The overlaps of the first two lines sit at the narrow pulses and gaps of the pattern. At 94.795 µs in the run at tt with the sense cleared from the gate, the PMOS was on for 1.4 ns and the NMOS turned on 0.7 ns into it. Clearing from the sensed gate does not help there, because the runt gate never reaches the sense inverter's trip point.

## Open points

- The closest gap in the soak runs with the fix is 0.05 ns, at 129.945 µs in seed 2 at tt, in the segment of random widths with slow edges. There the NMOS gate rose just past 0.7 V for a moment and fell again, and the PMOS turned on 0.05 ns after it fell. A runt of the NMOS request that short does not clear the PMOS permission through XMCN, and the gate never reaches the mid-rail trip point of the sense inverter. Sense inverters skewed toward the device thresholds, as in the first cut of the driver (`gate_drv-dead-time-short.md`), would see such a runt.
- The stress run at ff_hot of commit 5a62515 reports 4.27 V from gate to source on XMNE, the `en` device of the NMOS request, on a 3.6 V rail. With the landed driver the largest gate-source voltage of any hv device was 3.95 V, on the input level shifter. We have not yet looked at which node of the NAND4 stack moves. The stress_hv rows only report this figure.
