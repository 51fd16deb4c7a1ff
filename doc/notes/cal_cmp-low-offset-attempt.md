# Low-offset calibration comparator not merged

The calibration comparator in the product has too much offset over mismatch: four mismatch samples at tt each got a ±2 mV decision wrong, against a budget of 1.2 mV on the 0.49 V threshold.

We drew a second version with a two-stage PMOS preamplifier powered only while its clock is high, offset storage on coupling capacitors ahead of the StrongARM latch, and 600 fF sampling capacitors. On its own bench (calcmp) it made no wrong decision at any corner, and eight mismatch samples at tt gave an offset sigma of 0.27 mV with the worst at -0.46 mV.

In the whole loop that version stopped the transient with "timestep too small" at its first decision, 2.55 us into the loop bench at tt. Its output SR latch powered up resting at its metastable point, both sides at 0.585 V, and the preamplifier input was coupled 0.2 V below ground. Widening one pull-up to break the symmetry only moved the stop to 3.68 us. The first version, which the product keeps, ran past the same places.

The low-offset version is not in the product. The tau_mc row stays listed in signoff/pending until a comparator meets both the offset budget and a whole-loop run.
