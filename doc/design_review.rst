Design review
=============

The plan was reviewed before design work began, by reviewers who worked concrete cases through it by hand. A second set of cases came later from reading the plan and the specification. Every case below held for the plan as first written. The table gives the fix that the design carries and the bench or row that shows it.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With x and out on opposite summing nodes, the common level of the nodes followed the audio and spanned 0.41 to 1.09 V at modulation 0.8 and ss_cold, outside the input range of any pair.
     - serious
     - xb enters both nodes through R, so each node's sum of inputs is constant. Rcm (R/2.82) to vss scales the level to 0.26 of pvdd, 0.77 to 0.93 V.
     - loop bench (``sum_level_min_v``, ``sum_level_max_v``), rows main_tt and no_skip
   * - 2
     - The low-pass OTA shared the first integrator's virtual ground, so the error current split between them and K2 fell to 0.1 to 0.25.
     - serious
     - The low-pass stage has its own copy of the network (``sum_net`` B).
     - cal bench (``k2``, ``tau3_us``), row tau
   * - 3
     - During a calibration trial only VREF, Rcal and Rcm reached the summing nodes, which fell to 0.14 to 0.3 V and cut off the input pair.
     - serious
     - Rcm is switched to vdd during calibration. The calibration current is differential through Rcal, and between ramps one Rcal branch of each side crosses over, which keeps the common-mode current and the load on VREF the same through the whole trial.
     - cal bench (``sum_level_cal_min_v``, ``sum_level_cal_max_v``), rows tau and tau_mc
   * - 4
     - The enable reached a pvdd-only cell at 1.08 V, and with pvdd up and vdd absent the level shifters were undefined.
     - serious
     - ``en`` has its own level shifter, which defaults to off on the pvdd side while vdd is absent.
     - nopower bench (``load_peak_ma``, own row nopower_load); loop bench at every corner
   * - 5
     - hv gates swing 3.6 V, above the 3.3 V of the kit's process specification, and the off device sees about 4.3 V gate to drain in the dead time.
     - serious
     - Kept, because the kit's IO library runs its thick-oxide devices on a 3.6 V rail. hv devices use L of at least 0.6 um (NMOS) and 0.5 um (PMOS), and the dead time stays within 3 to 8 ns.
     - driver bench (dead time); the device-voltage bench at ff_hot is not built yet and is listed in signoff/pending
   * - 6
     - Open lv series switches in the summing network saw up to 3.6 V from x.
     - serious
     - T-switches. The far side of each input resistor is shunted to vss by an hv NMOS while the loop is not running.
     - nopower bench (``lv_peak_v``, own row nopower_lv) for vdd absent; calibration and reset are in the device-voltage bench, not built yet
   * - 7
     - The search truncated, so its error was one-sided, and the LSB at ss_cold is 2.04 %, which stacked up to 4.74 % against the 4 % row.
     - serious
     - The threshold divider sets the compare point at the target ramp over 1 + 0.93 %, half an LSB, so the search rounds.
     - rows tau and tau_mc; the logic's own bench is not built yet
   * - 8
     - An offset sigma of 6 mV kept all 8 samples inside 15 mV with only 90 % probability.
     - serious
     - Budget of systematic + 3 sigma within 15 mV, sigma(Vos) of OTA1 at most 0.7 mV, rppd 2 um wide.
     - row offset_mc
   * - 9
     - Transistor-level logic or a 1 ns step cap would take CI to 47 to 79 minutes.
     - serious
     - Logic runs through d_cosim, no bench caps the step, each long run has a ``minutes`` bound.
     - CI wall time in the README
   * - 10
     - The replica's on-resistance shifts the mean of x, by about 9 mV at the output with 1 um devices.
     - minor
     - in_replica R_on at most 1 kOhm.
     - replica bench (``ron_ohm``), row offset_mc
   * - 11
     - The level shifter's hv NMOS gets only 0.27 V of overdrive at ss_cold, so the loop delay comes to 60 to 66 ns.
     - minor
     - Loop delay budget of 60 ns at ss_cold.
     - driver and cmp benches; rows no_skip and h3 (the model is not built yet)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With pvdd up and vdd absent, shunts and the Rcm switch driven from vdd are off, so the resistors from pvdd, x and xb pull the lv switch nodes up to 3.6 V.
     - serious
     - The shunts are hv NMOS driven from the pvdd side of the enable shifter (``runb``), which is high while vdd is absent, in reset and in calibration.
     - nopower bench, own rows nopower_lv and nopower_load
   * - 2
     - x is made from pvdd, so droop of the rail with the signal current multiplies the signal and gives third harmonic that the loop copies, about -75 dBc at 0.15 Ohm of rail resistance.
     - serious
     - Not built yet. The model must put the rail's source resistance and decoupling in series with x and out, and the datasheet must state the highest rail impedance that meets -75 dBc.
     - listed in signoff/pending under the model

Found while building
--------------------

These cases came up in simulation of the first transistor cut. Each has its note under ``doc/notes``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A single-stage low-pass OTA that drives R3f to its summing node has about 37 dB of gain, so the stage's DC gain K2 fell 13 to 18 % short of 1 and the cancellation K1 = K2 p^2 no longer held.
     - serious
     - ota_lp is a two-stage Miller OTA with 60 to 70 dB of loop gain in its stage. This departs from the single-stage amplifier of the specification and needs the plan review again.
     - ota3_ac bench (``loop_gain_db``, ``k2``); listed in signoff/pending
   * - 2
     - The analog-to-digital bridge reported an unknown level between two thresholds, and the fast edge of the kit's clock buffer clocked the logic twice per edge.
     - serious
     - One threshold at half of vdd.
     - cal bench checks that the five ramps are three clock periods apart
   * - 3
     - The calibration comparator's offset over mismatch reaches several millivolts against 1.2 mV.
     - serious
     - Open. A low-offset version met the budget on its own bench but stalled the whole-loop transient.
     - tau_mc row, listed in signoff/pending
   * - 4
     - In the kit, rppd and cap_cmim are both about 10 % larger at ss_cold, so the search ends at code 2 of 31 there instead of near 4.
     - minor
     - Open. The fixed part of cap_trim should shrink by about three LSBs.
     - cal bench (``code``), tau row
