# ota_int and ota_lp: latch with both outputs low during reset

A transient of the first integrator at ss_cold settled during reset with both outputs and both summing nodes near 0.1 V. Reset ties each output to an input, so the input common mode follows the output common mode. Once the input pair starves, the fixed fold sources (10 uA) still exceed the sinks (5 uA), the output stage turns off, and the outputs stay low. The common-mode loop controlled only 5 uA of each fold source and could not pull the state back.

We now feed every fold source from the common-mode loop (three copies of its diode, 15 uA). With the pair off, the loop can turn the sources fully off, so the sinks pull the first stage down and the outputs recover. The reset state now holds the outputs at vcm at all three corners.

The larger steered current doubled the common-mode loop gain and put a low pole at the diode, and the common-mode phase margin fell to 25 deg at ff_hot. We shortened the steered devices to 2 um, halved the sense pair and raised the Miller capacitors to 6.3 pF. The common-mode margin is now 58 deg at ff_hot. The single-stage ota_lp also copies every fold source from the common-mode diode (`ota_lp-single-stage.md`).

The reset states come from transients of int1_core on copies of the generated decks (schematic). The 58 deg margin at ff_hot is the ota1_ac bench's cm_pm_deg in the sign-off run.
