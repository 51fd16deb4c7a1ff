Design review
=============

The plan was reviewed before design work began, by reviewers who worked concrete cases through it by hand. A second set of cases came later from reading the plan and the specification. The cases of the first two tables held for the plan as first written. Later tables hold the cases found while building and in the reviews of the design as it grew. Each table gives the fix and the bench or row that shows it, and a fix that the design does not carry yet is marked open with what is missing.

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

Review of the landed corners work
---------------------------------

This review read the netlists, benches, logic and notes of the corner work against the specification and worked cases by hand. Two short runs backed it: the calcmp deck at the ss_cold_hivdd crossing with the latch nodes saved, and one unit rppd simulated as one device and as twenty segments. Finding 22 came later, from the waveforms of a scratch rerun of offset sample 7.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The latch inputs of cal_cmp (``lat_p``, ``lat_n``) are reset to vss, and every decision far from the threshold couples one of them below vss. In the calcmp run at the ss_cold_hivdd crossing (ss devices, -20 °C, VDD 1.32 V) it reached -0.455 V, so the latch PMOS saw 1.775 V from gate to bulk against the 1.65 V lv rating. Most decisions of the search are far from the threshold, and stress_lv runs only at ff_hot, where the dip is smaller than at cold.
     - serious
     - The latch inputs start from a level that keeps every terminal pair within 1.65 V for any decision (a raised reset level, a clamp, or an input pair that sits near vdd). The preamplifier is off outside the search.
     - Open. cal_cmp still resets ``lat_p`` and ``lat_n`` to vss (XMR5, XMR6) and biases its preamplifier at all times. Missing are the calcmp figure of the largest lv terminal-pair voltage at every corner, as an own row, and its record at the ss_cold_hivdd crossing. The vddfirst_lv row already peaks on this device at ff_hot (1.62 V, gate to bulk of the latch PMOS).
   * - 18
     - With VDD first, the search runs without PVDD and sets ``en``. When PVDD ramps later, the bridge switches while the summing nodes sit at 0.26·PVDD, below the input range of the OTAs, until PVDD passes about 2.3 V, so a dead loop drives the receiver. The vddfirst bench keeps PVDD at 0 for its whole run, so its load-current row (at most 2·vdd/318 kΩ, about 8 µA, against 1 mA) cannot fail.
     - serious
     - A PVDD-good detector (``pvdd_ok``, on VDD, sensing a divider of PVDD) holds the search in reset and the bridge off until PVDD is good.
     - Open. ``pvdd_ok`` is not built, and vddfirst still ties pvdd to vss through 50 mΩ for its whole run. Missing is a vddfirst run that ramps PVDD after the search would have ended and prints the peak load current and the time to lock, as own rows.
   * - 19
     - Each loop resistor is one rppd of 2 µm by 2461 µm with about 0.57 pF to substrate, which the kit model puts half at each terminal, so the schematic has no distributed delay. In the run of one unit after a 3 V step (res_wcs, -20 °C), twenty segments reached half their current after 27.6 ns and one device after 0.01 ns. That delay adds to the comparator and driver delays inside the loop.
     - serious
     - Every long resistor of the x, xb and out paths is drawn as series segments, as a serpentine is laid out, and its schematic has the same segments. The delay budget counts the resistors on their own.
     - Built. Every 318 kΩ unit of sum_net is eight series rppd segments (``sum_resistor``), and the segments bench holds the drawn unit within ±5 % of sixteen segments (segments_drawn: 24.6 ns at tt, 26.9 ns at ss_cold, -1.9 % against sixteen). The cal post delays the error by the lag of one unit before its fits, and the loop bench prints the loop delay from the comparator input to ``out`` (``doc/notes/sum_net-resistor-segments.md``). Open: the model that takes the delay from the bench is not built, and R2 of integ2 and R3f of lpf are still one device each.
   * - 20
     - The CI budget cannot be met at the present cost. The running loop of the specification's rows alone (3 × 130 µs, one ripple window and 8 offset windows) costs about 178 CPU-minutes at 18 CPU-seconds per µs, before the searches and the cal bench.
     - serious
     - Shorter runs (trials of two periods, a quiet input during the search, one ripple period after an average over a carrier period), KLU, and reltol 1e-3 for the running benches once their stops are gone.
     - Built: the two-period trials (about 17 µs from reset to the end of the search), ``pwm_in`` gated by ``en`` ahead of the input level shifter, the ripple bench's average of the load current over one carrier period and its 20 kHz component over exactly one ripple period, KLU as the solver of the loop, ripple and stress decks (the search decks keep the Sparse solver with its pivot threshold, ``doc/notes/sim-klu.md``), and benches that end soon after their last measurement. Open: reltol 1e-3 for the running benches, whose running loop still stops, and a run-time table within 180 CPU-minutes (ci_budget in ``signoff/pending``).
   * - 21
     - The ramp runs OTA1 at a noise gain of 4.82 and a summing level of about 0.756 V whatever PVDD is, while the loop runs it at 5.82 and 0.26·PVDD (0.773 to 0.928 V). Fixed corrections (-1.5 % on the threshold, three and five extra units in integ2 and lpf) close the gap at the three corners only. At VDD 1.08 V with PVDD 3.6 V (crossing ff_hot_lowvdd) τ2 and τ3 sat 4.73 % and 6.87 % below τ1 at a fixed code. The figure of τ after the search is withdrawn: the cal fit read τ1 low.
     - serious
     - The ramp runs OTA1 as the loop does, at the running noise gain (three unit calibration branches per side) and with a summing level that follows PVDD. The threshold correction is then derived again or dropped. The extra units stay (finding 34).
     - Open. sum_net has two unit calibration branches per side, and Rcm's foot goes to vdd during calibration. The threshold divider is back at 0.8107 of vref, since the -1.5 % was set from figures that read τ1 low (finding 36). Missing are the noise gain and summing level of ramp and loop printed by the cal bench, and tau_mc at VDD 1.08 V with PVDD 3.6 V. Row tau_ff_lowvdd holds τ at that crossing on nominal devices.
   * - 22
     - gate_drv turns a bridge device on once the other gate is seen low through its 3 ns RC sense, and that sense delays the turn-on of the other gate as much as its turn-off. At the enable edge in the rerun of offset sample 7 at ss_cold, en_hv rises at 26.2459 µs while ``drv`` is still low, so the NMOS turns on. ``drv`` rises 0.5 ns later and the PMOS request is granted at once. At 26.24787 µs gp is at 1.94 V and gn at 1.96 V on a 3.0 V rail, so both bridge devices conduct for about 0.5 ns, and the run stops 48 ns later at the next event. Any pulse of one device shorter than the sense delay does the same.
     - serious
     - A device turns on only when the other gate is low and has been low for the delay, so the delay acts on turn-off only. ``en`` starts the driver with both devices off and takes the first request from a settled input.
     - Built. Each request of gate_drv takes the other request as a fourth input, so the two are never active together, and the RC node of each sense is cleared while the other side is requested, so the delay acts on turn-off only (``doc/notes/gate_drv-overlap.md``). The power bench drives the stage with seeded pulses and gaps of 2 to 12 ns and prints the gate gap (power_gate_gap, decide_gate_gap): 2.73 ns at ff_hot under seed 1, where the landed driver gave -0.80 ns. With the slow turn-on of the last stages (``doc/notes/gate_drv-soft-turn-on.md``) seed 1 ends at every corner, with gaps of 1.13 to 3.99 ns. Open: no bench switches the input at the enable edge, which the power and decide benches reach with the input low.

The review also raised lesser points for the design to check:

- ``cal`` closes the T-switch PMOS before ``runb`` releases the shunts, so for 10 to 20 ns at the hand-over each summing node sees three paths of about 2.5 kΩ to vss. This is the order that finding 23 asks for. Open, because no bench reports the summing nodes over that interval.
- The preamplifier of cal_cmp draws about 28 µA while the loop runs. Open. It is biased at all times, and finding 17 switches it off outside the search.
- ota1_ac loads OTA1 with 20 fF and leaves out the two 486 fF input capacitors of cal_cmp. Open.
- The search could hand over at code 0 or 31 without saying so. Built: the top port ``cal_limit`` says that the search ended at code 0 or 31.
- The skipped-pulse count has no hysteresis. Built. The loop bench counts an edge of out when it passes from below pvdd/3 to above 2·pvdd/3 (``measure.hysteresis_rises``). In the clean-clone run of 5a62515 the loop at tt gave one skipped pulse at 116.06 µs with the single level at pvdd/2, where out rose slowly in the dead time to 1.70 V and dipped to 1.37 V for 0.3 ns as the bridge PMOS turned on; the same waveform gives none with the hysteresis.

Review of the revised start-up plan
-----------------------------------

This review read the specification and the plan after the PVDD-good start, the two-period trials and the ramp at the loop's operating point were added, and worked the start-up sequences, the trial timing, the supply crossings and the budgets by hand. It did not read the design, so the table notes where the design already avoids a fault.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - If the T-switch shunts are released before their lv series elements close, a midpoint floats while its series element is open. Its rppd line from out or from the 2R path carries it to 1.65 V within about 60 ns to 0.23 µs at PVDD 3.6 V, and the open lv element sees up to 2.7 V. A bridge enabled before the resets open holds out at one rail for the rest of the period (about 47 mA into the load after 0.65 µs). A PVDD dip, which comes with ``pvdd_ok``, needs the reverse order.
     - serious
     - The series elements close while the shunts still hold the midpoints, then ``runb`` releases the shunts, and the bridge is enabled on the edge that opens the resets, never before. On a dip the order reverses: bridge off, shunts on, series elements open.
     - The running order is built. The search logic drops ``cal``, ``short1`` and ``short23`` and raises ``en`` on one clock edge, and ``cal`` reaches the series PMOS through a kit buffer while ``en`` reaches ``runb`` through its level shifter, so the series elements close before ``runb`` moves. Open: the reverse order on a PVDD dip (no ``pvdd_ok``), the brown-out run, and the lv peak at each midpoint as a figure of its own. The stress run at ff_hot of commit d1607d7 ran to its end, with 1.62 V as the largest lv voltage of any device (stress_lv).
   * - 24
     - ``pvdd_ok`` starts the search on a rail that is still rising. With PVDD ramping to 3.6 V in 1 ms, the search starts near 2.7 V and the bridge is enabled 17 µs later at about 2.76 V, so the trim is taken at a summing level of about 0.70 V while the loop runs at 0.93 V. That undoes finding 21 and voids the line of the τ stack for supply change between trim and use. Every ramp slower than about 0.9 V in 17 µs is trimmed on a rising rail.
     - serious
     - The search starts only after ``pvdd_ok`` has stayed high for a wait set by the two-bit input ``pvdd_wait`` (0, 64, 512 or 4096 clock periods), and any drop restarts the wait. The datasheet gives the slowest PVDD ramp for each setting, and benches with a settled rail use 0.
     - Open. Neither ``pvdd_ok`` nor ``pvdd_wait`` exists, and the logic bench that checks the wait and its restart is not built (logic_bench in ``signoff/pending``). The recorded run with a 1 ms PVDD ramp, outside CI, is not made.
   * - 25
     - The offset budget does not close. σ(Vos) of 0.7 mV for OTA1 alone gives 4.06 mV σ at the load at noise gain 5.8, OTA1's systematic 0.3 mV gives 1.74 mV, and 1 ns of edge asymmetry in the x path, outside the loop, moves the load by 2.30 mV. That is 4.04 + 3 × 4.06 = 16.2 mV before any resistor mismatch, against 15 mV. The landed samples spread from -10.47 to +0.85 mV. With -0.90 mV for sample 7 from a trial run, their mean is -4.0 mV and σ about 4.2 mV, so mean plus 3σ reaches 16.5 mV and a new seed can miss the row.
     - serious
     - σ(Vos) of ota_int at most 0.35 mV (an input pair of four times the area). At most 0.5 ns of edge asymmetry over corners in the whole path from ``pwm_in`` to x (the ``en`` gate, the replica's level shifter and in_replica), measured in the offset bench. At the load, systematic at most 3 mV and σ at most 4 mV.
     - The x-path skew is built. The replica bench puts the ``en`` gate ahead of its level shifter and prints ``x_skew_ns`` at each corner (own row replica_skew), and the offset bench prints it over its samples. Open: the input pair of ota_int is still 60 µm by 2.5 µm (150 µm², σ near 0.45 mV by its netlist comment), All 8 samples of offset_mc end (-9.25 to +0.96 mV in the clean-clone run of 721f10f). Of 8 more seeds outside CI (``doc/crossings.md``), six end and the worst gives -13.57 mV, beyond the goal of ±12 mV, of which OTA1's input offset of about 2.0 mV makes -11.57 mV at out.
   * - 26
     - The reset short ties each summing node to the opposite output, so during a short the summing node sits at the output common level (vcm). After release it relaxes to the network's level with C1/Gin, about 0.55 µs or 42 % of the ramp, so the ramp does not run OTA1 at the loop's summing level. At VDD 1.08 V with PVDD 3.6 V the node averages 0.15 V low and spends the first 0.42 µs below 0.75 V. That is three times the shortfall at VDD 1.32 V with PVDD 3.0 V, and the trim cannot absorb it.
     - serious
     - Integrator 1 is reset differentially, sp to sn and outp to outn, so its capacitors keep the running common-mode charge and each ramp starts at the loop's summing level. int1_core is redrawn for it.
     - Open. int1_core, in the schematic and in the drawn core, still resets outn to sp and outp to sn (XRNN, XRPN, XRNP, XRPP). The cal bench reads the summing level only at the end of each ramp (``sum_level_cal_min_v``, ``sum_level_cal_max_v``). Missing is the level over each ramp at both supply crossings, as a row.
   * - 27
     - The trim bank of the first cut put ss_cold within 2 codes of the end of the range and its LSB at 2.2 %, not 2.0 %, so rounding alone takes ±1.1 % of the stack. The landed bank (41 fixed units) gives codes 4, 15 and 28 at the three corners.
     - minor
     - Kept. The bank is centred again if the passive crossings need it.
     - The design already carries this bank. cap_trim has 41 fixed units, the search ends at codes 15, 4 and 28 at tt, ss_cold and ff_hot (tau row), 15, 4 and 3 codes from the nearer end (cal_code_margin), and the LSB at ss_cold stays at 2.2 % (``doc/notes/trim-range-ss-cold.md``). The passive crossings with mismatch stay open under trim_range in ``signoff/pending``.
   * - 28
     - The search takes the answer of cal_cmp on the same falling edge that drops its gated clock and resets its latch. The bit is then right only if the gate, latch and buffer delays exceed the hold time and clock delay of the flop, a path that the flow cannot see.
     - minor
     - The decision is held in a set-reset stage behind the latch until the capture edge has passed.
     - The set-reset stage is in the design. The SR latch of cal_cmp takes its clear back only after the firing delay, about 35 ns after its clock falls, so q stays steady across the edge at which the logic reads it (``doc/notes/cal_cmp-sampling-instant.md``). With the two-period trials the comparator is clocked while clk is high in each hold, swaps about 120 ns after its clock rises and is read at the falling clk edge (``doc/notes/cal-two-period-trials.md``). Open: the calcmp bench prints no hold margin after the capture edge.
   * - 29
     - The sequencing benches hold mid at {pvdd}/2 from its own source while PVDD is 0, so out follows mid through the load and the body diode of the bridge PMOS can feed about 32 mA into the unpowered rail.
     - minor
     - The sequencing benches take mid from the PVDD source, as a mid-rail return on the chip would be.
     - The present benches do not show this case. vddfirst ties mid to vss through 0.1 Ω together with pvdd, and nopower ramps mid from its own source together with PVDD. Open: mid taken from the PVDD source once vddfirst ramps PVDD late (finding 18), judged by the vddfirst and nopower load-current rows.
   * - 30
     - ``pvdd_ok`` compares against VREF but had no VREF or bias port.
     - minor
     - Ports ``pvdd vref ok vdd vss``, self-biased from VDD with its own start-up, or with an ``ib`` port from bias.
     - ``circuits/pvdd_ok.spice`` has the ports ``pvdd vref ok vdd vss`` and a self-biased comparator with its own start-up. The ``pvdd_ok`` bench starts it with VDD first and with PVDD first at every corner (rows pvdd_ok_startup, pvdd_ok_fall, pvdd_ok_fall_mc, pvdd_ok_ivdd and pvdd_ok_ipvdd, ``doc/notes/pvdd_ok-detector.md``). The top level does not contain it yet.

A second reading of the same plan set the measured run costs against the bounds of CI, looking for bounds that the costs cannot hold, steps that undo one another, and changes that would break a met row. Nothing was simulated for it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - The loop at ss_cold with KLU, on shared cores, ended after 6,096 s with 155,773 points, about 1,300 a PWM period. That alone exceeds a 90-minute CI bound before any tighter step control, and trtol 1, which removed the stops of the reproducing deck, costs 1.8 times the points.
     - serious
     - The running loop takes at most 700 points a PWM period at every corner, at settings under which the soak benches show no stop. The points go to the switching nodes of the level shifter, gate driver and bridge, so fewer of them and gate edges of a few nanoseconds go together.
     - Open. The loop, ripple, offset and stress benches print their time points a PWM period, and the soak benches theirs a period or a decision. The loop takes 1,245, 1,259 and 1,226 at tt, ss_cold and ff_hot in the clean-clone run of 721f10f, against the 700 of row loop_points, which stays in ``signoff/pending``. The step at the driver's edges is held by the charge tolerance of its small devices, and chgtol 1e-13 took the power bench to about 580 a period but stopped 16 of 22 soak runs (``doc/notes/power-soak.md``).
   * - 32
     - A bound in wall minutes on 8 cores says nothing about a machine with fewer cores. The 726 minutes that the clean-clone run of 2edea1d spent with the cores shared come to about 385 CPU-minutes on idle cores, more than 190 minutes on 2 cores.
     - serious
     - Every CI bound also caps the summed run-minutes: 450 once every run ends, 480 with the PVDD-good start, and 520 with the model, logic and flow. ci_budget stays listed until the 180 CPU-minutes are met.
     - Open. The "all" line of the README's run table sums 510.3 run-minutes over 97 runs in the clean-clone run of b18469d, the planted faults included, against the bound of 450, and ci_budget in ``signoff/pending`` carries both bounds.
   * - 33
     - Bounds stated as minutes above the previous run depend on where the simulator's stops fall. Any netlist change moves a stop, and a run that used to stop early then runs to its end.
     - serious
     - Absolute bounds of 90, 95 and 105 minutes wall.
     - Open. The README and ci_budget state the bound of 90 minutes wall against the 79 minutes of the clean-clone run of b18469d. The soak decks now end a run by its count of time points rather than by the bench's time-out. The bounds of 95 and 105 minutes belong to the PVDD-good start and to the model, logic and flow, and are not stated yet.
   * - 34
     - A ramp at the running noise gain does not make the extra units of integ2 and lpf redundant. They correct OTA1's bandwidth term N/(ωu·R·C) between the stages (τ1/τ2 of 1.052 to 1.066 at one code), which every ramp of integrator 1 carries. Without them τ2 lands about 5 % and τ3 about 9 % below the target.
     - serious
     - The new ramp replaces only the -1.5 % threshold correction. The units stay, and their number is derived again from the fixed-code gaps at each corner and at both supply crossings.
     - The units are in the design (four in integ2 and five in lpf, ``doc/notes/integ1-bandwidth-tau.md``, ``doc/notes/tau-ff-lowvdd.md``), and the cal bench prints ``fixed_tau2_gap_pct`` and ``fixed_tau3_gap_pct`` at every corner and crossing. Open: their number derived again once the ramp of finding 21 is built, with rows tau and tau_mc.
   * - 35
     - A skew row taken from the offset bench at each corner would add three whole-loop runs, each exposed to the stops of the running loop, for a figure that a 9 µs run gives.
     - serious
     - The replica bench, with the ``en`` gate ahead of its level shifter, prints the rising against the falling delay from ``pwm_in`` to x at each corner, with an own row of at most 0.5 ns. The offset bench prints the same skew over its samples.
     - replica bench (``x_skew_ns`` at each corner, own row replica_skew, at most 0.5 ns in magnitude); offset bench over its eight samples
   * - 36
     - At ff, 85 °C, VDD 1.08 V and PVDD 3.6 V, OTA1's input pair left saturation at the 0.93 V summing level, and τ1 after the search was +6.5 %.
     - serious
     - XMB6 widened to 2.5 µm.
     - row tau_ff_lowvdd
