# Trim code near the bottom of its range at ss_cold

The plan expected the integrating capacitors to be smallest at ss_cold and the trim codes to span 4 to 29. In the kit, the wcs corner makes both rppd and cap_cmim about 10 % larger, so the RC product is largest at ss_cold. In the cal bench of the sign-off run (schematic), the search ended at code 2 at ss_cold and at codes 2 and 3 in the three mismatch samples that finished, out of 31.

The code still lands inside the bank, but capacitor mismatch or the supply crossings can run the search into code 0, where the rounding no longer holds. The fixed part of each cap_trim should drop by about three LSBs, or the bank grow by one bit, before the corners are closed. The tau row at ss_cold (-4.73 % on tau2) is listed in signoff/pending.
