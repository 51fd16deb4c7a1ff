# Search logic clocked twice per edge

In the first run of the search logic behind the kit's clock buffer, the code never moved from 10000 although the comparator input was held low, and the search still ended on time.

The analog-to-digital bridge had separate low and high thresholds (0.4 and 0.6 of vdd). Between them it reports an unknown level, and Icarus takes both 0 to X and X to 1 as rising edges. The buffer's edge of a few tens of picoseconds made each clock edge arrive as two events, so the state machine stepped twice per period and sampled the comparator in the wrong phase. A 1 ns edge straight from the source hid the fault.

We set both thresholds of the bridge to half of vdd, so the logic sees exactly one edge per clock edge. The cal bench reads the code after the search, and a wrong sequence shows there as five ramps that are not three periods apart.
