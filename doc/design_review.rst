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
     - nopower bench (own row nopower_load) and vddfirst bench (own row vddfirst_load); loop bench at every corner
   * - 5
     - hv gates swing 3.6 V, above the 3.3 V of the kit's process specification, and the off device sees about 4.3 V gate to drain in the dead time.
     - serious
     - Kept, because the kit's IO library runs its thick-oxide devices on a 3.6 V rail. hv devices use L of at least 0.6 um (NMOS) and 0.5 um (PMOS), and the dead time stays within 3 to 8 ns.
     - driver bench (dead time); stress bench at ff_hot (``hv_vgs_peak_v``, ``hv_vgd_peak_v``, ``hv_vds_peak_v``, reported rows)
   * - 6
     - Open lv series switches in the summing network saw up to 3.6 V from x.
     - serious
     - T-switches. The far side of each input resistor is shunted to vss by an hv NMOS while the loop is not running.
     - nopower bench (own row nopower_lv) for vdd absent; stress bench over power-up, reset, calibration and running (own row stress_lv); vddfirst bench (own row vddfirst_lv)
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
     - The first cut used a two-stage Miller OTA. It was replaced by a single-stage folded cascode (finding 12 below): R3f = R, K2 = gm/(gm + Gin) of about 0.97 is accepted, the CMFB sense does not load the outputs, and Go below 1 uS keeps the pole within 0.25 % of R3f·C3.
     - ota3_ac bench (``k2``, ``tau3_us``, ``gm_ms``, pm rows)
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

Review of the changes after the first transistor cut
----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - Raising R3f to restore K2 of a single-stage low-pass OTA also lengthens τ3, because the input loss Gin/gm lowers K2 at every frequency while only the output conductance moves the pole.
     - serious
     - ota_lp is a single-stage folded cascode again. R3f equals R, K2 = gm/(gm + Gin) of about 0.97 is accepted, the common-mode sense draws no current from the outputs, and Go below 1 uS keeps the pole within 0.25 % of R3f·C3.
     - ota3_ac bench (``k2``, ``tau3_us``, ``gm_ms``, rows ota3_pm and ota3_cm_pm); cal bench, row tau
   * - 13
     - The calibration comparator was clocked in every low half of clk outside the ramp, also while integrator 1 was shorted, and its sampling network pushed the shorted outputs below vss at decisions that the logic never reads.
     - serious
     - The clock gate is a NOR4 that includes short1, so the comparator fires only in HOLD.
     - calcmp bench (case with ap equal to an); cal and loop benches run to their end at every corner and sample
   * - 14
     - OTA1's input offset was missing from the τ stack. It drives a current through the ramp and the hold before the decision, about 0.8 % of τ per mV.
     - serious
     - The offset term is in the stack, and ota1_ac prints OTA1's input offset.
     - ota1_ac bench (``offset_mv``); row tau_mc
   * - 15
     - The line for τ2 and τ3 against τ1 had no support. The first cut measured τ2 6.4 % and τ3 3.7 % below τ1 at ss_cold, which the shared code cannot correct.
     - serious
     - τ1, τ2 and τ3 are measured at one fixed code at each corner, with the T-switch resistance, and the cause of the gap is mended in the circuit.
     - cal bench at a fixed code; rows tau and tau_mc
   * - 16
     - A loop run cost 50 CPU-minutes at reltol 1e-4, which projects to about 620 CPU-minutes for a whole sign-off run.
     - serious
     - CI budget of 180 CPU-minutes. The stiff events go first (finding 13, the comparator dither of cmp_ct in calibration), and each run prints its CPU time.
     - README run-time table, made by ``python3 -m dogla.runtimes`` from the run logs
