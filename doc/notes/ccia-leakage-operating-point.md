# ccia operating point and virtual-ground leakage with settle low

## 1 Observations

The testbench used is bias, hall_bias at code 64, spin_switch held in phase 1, ccia, and 50 kOhm a side to a vdd/2 source. It is run with settle low and a plain `op` from zero, with no `.nodeset`. Newton, both gmin-stepping methods and source stepping all fail at tt. ngspice then falls back to a transient operating point. This point has the virtual grounds equal to each other but 0.19 V below the outputs, and the outputs 5 mV apart. vcm is also unsettled (1.588 V against 1.636 V). This is the same pattern seen in whole-channel runs. The outputs set by this point are not the stage's real offset.

With the stab_ccia seeds the point converges at tt and at fast (ff, 3.6 V, 105 C). At slow (ss, 3.0 V, -40 C) it still falls back to the transient point, with the virtual grounds 0.29 V below the outputs.

## 2 Cause

The convergence failure comes from the pseudo-resistors' nonlinearity, not their value. A linear 40 GOhm in their place converges from zero by dynamic gmin stepping at tt, slow and fast. Taking out the diode clamps makes things worse.

Leakage is a real effect at the hot corner, not only a simulator one. With the linear 40 GOhm at fast, 105 C, the virtual grounds sit 0.30 V above the outputs, so about 7.5 pA of net junction leakage flows into each node. The reset switches have the largest junctions on these nodes, but the leakage has not yet been split by device. Any mismatch in that leakage appears at the output at 40 mV per pA.

## 3 Status

The operating points of section 1 came from ngspice's pseudo-transient fallback and were not DC solutions (note "channel: held operating point with settle low"). The leakage of section 2 was real. It comes almost all from the pmos reset switch's junction to its well at vdd. A cell that removes it is drawn up in the note "ccia DC path with settle low" and is now the ccia cell.
