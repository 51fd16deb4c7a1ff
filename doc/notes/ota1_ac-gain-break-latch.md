# ota1_ac: gain instance settled at a dead operating point

The open-loop gain instance first closed its DC loop through a large inductor and a level shift that copied the output common mode onto the inputs. The operating point settled with the inputs at 0.2 V and the outputs at 7 mV, and the bench printed -80 dB. The shift had made a common-mode loop of its own, which has a stable state with the input pair off.

The break now feeds back only the differential output, (outp - outn)/2 on each side of the summing-node level, so the input common mode stays at the summing-node level. The gain reads 86 dB at tt.
