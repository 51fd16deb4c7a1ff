# ota_int: input pair out of saturation with a plain first stage

We first drew ota_int as the textbook two-stage amplifier, an NMOS pair loaded by PMOS current sources driving a PMOS common-source stage. The pair drains then sit one PMOS Vsg below vdd, about 0.52 V at ss_cold and 0.70 V at tt, while the summing nodes of the first integrator sit at 0.75 to 0.95 V. At tt the pair had under 0.1 V across drain and source with its gate at 0.87 V, so it ran in triode.

We folded the first stage. The pair drains now sit about 0.25 V below vdd, and PMOS cascodes carry the signal down to the node that drives the output stage. The same pair works from 0.59 V (integ2 at ss_cold, where its inputs sit at vcm) to 0.95 V, so vcm stays at 0.55 of vdd.

The PMOS cascode bias came out too high at ff_hot on the first try, and the cascodes dropped into triode (85 mV across them). We weakened the pcas diode (1.5u/2u) and narrowed the output PMOS to 8 um so its Vsg leaves room for both the fold source and the cascode at every corner.

The operating-point figures come from ngspice runs of the cell on copies of the generated decks while it was drawn (schematic).
