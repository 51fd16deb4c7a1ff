# ota_int: output common mode 56 mV high

The first folded version left the output common mode 56 mV above vcm at tt and 100 mV above it at ss_cold. The fold sinks were long single devices (6u/6u) mirrored from the 3u/3u bias diode, and the reverse short-channel effect made them carry 7.4 uA instead of 5 uA. The common-mode loop can only supply that difference by unbalancing its sense pair, and a pair in weak inversion needs about 50 mV for it.

We built each fold sink from four units of the bias diode (two in series, two in parallel). It keeps the 36 um2 area needed for the offset budget and mirrors the bias current exactly. The output common mode now sits within 15 mV of vcm at all three corners.

The common-mode figures come from transients of the cell on copies of the generated decks while it was drawn (schematic); no sign-off bench prints them.
