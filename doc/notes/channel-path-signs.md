# channel: Hall and coil paths of opposite sign

## Seen
The first bandwidth run at tt gave -193 V/T above 20 kHz, with the magnitude falling to 149 V/T at 1 kHz and the phase turning from -180 deg towards -54 deg below the 2 kHz crossover, instead of a flat response.

## Cause
The combiner inverts both of its inputs (an op run with hall_p - hall_n = +20 mV gave out_p - out_n = -20 mV). The Hall pair was crossed into it and the V_OH pair was not, so the Hall path gave +K_L B and the coil path -K_H B, and the two subtracted near the crossover.

## Fix
The V_OH pair is crossed into the combiner as well, so both paths give +K B at the output. V_OH itself is unchanged, so the crossing of the buffered V_OH into the ripple loop, which cancels the field there, stays as it was. The step bench now fails when either path has the wrong sign, instead of trimming around it. The new wiring has not yet been run in a complete spinning transient.
