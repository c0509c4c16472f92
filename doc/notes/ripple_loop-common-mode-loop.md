# ripple_loop: positive common-mode loop through Cint

## 1 Observation

The first integrator OTA took its first-stage load gates from the common-mode feedback and mirrored its output sinks from ibias. In stab_integrator at tt the common-mode return ratio fell from its low-frequency value while its phase rose, through +134 deg at 3 kHz and past +180 deg at 10 kHz. That is the signature of a right-half-plane pole in the loop that the probe opens, and the phase margin read from such a curve means nothing.

## 2 Cause

Cint couples the output common mode to the OTA inputs above a few hertz. A rise of the input common mode lifts the tail node, the tail passes a little more current, and a first stage with a current-source load turns this into a large drop of its common-mode output. The pmos second stage inverts it again, so the path from output back to output through Cint is positive, with a gain well above 1.

## 3 Fix

The first-stage loads now take their gate from the midpoint of two 1 MOhm rhigh strings across the first-stage outputs. The first stage has a common-mode impedance of about 1/gm of its loads, the local loop gain drops far below 1, and the second-stage sinks are set by the common-mode feedback instead. The sense resistors sit after the output chopper, so the testbench breaks both loops at one point. At tt the common-mode return ratio is now 69 at DC and crosses unity at 1.5 MHz with about 100 deg of margin.
