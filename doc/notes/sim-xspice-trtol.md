# Whole-loop runs three times slower than their parts

The first transient of the calibration path took 25 s for 4 us, where the same circuit with its logic lines tied off took a third of that.

ngspice reduces trtol from 7 to 1 for the whole circuit as soon as one XSPICE device is present, and prints "Reducing trtol to 1 for xspice 'A' devices". The truncation error test then accepts steps seven times shorter everywhere, also on the analog nodes that have nothing to do with the logic.

We set the control variable xtrtol to 7 in the configuration's init lines, which ngspice honours for circuits with A devices. The same 4 us then took 10 s. The analog tolerance is back at the ngspice default, and reltol stays at 1e-4.
