# Coil transconductor: operating point of the transconductor bench

## 1. What was seen

The transconductor bench holds V_OH with the coil_servo in its settle-high state and loads coil_gm with C_AC and the combiner. As a plain deck, its operating point at -40 C failed at every corner: Newton, gmin stepping and source stepping all failed and ngspice fell back to its pseudo-transient (`signoff sim signoff/coil_gm.toml transconductor --schematic`). At 105 C it converged. The pseudo-transient's end was not a DC state: the inner nodes of the servo's pseudo-resistor sat 115 mV below both of its ends, and the zero resistor of the integrator still carried 6 mV.

Short runs at tt and -40 C narrowed it down. Bias and coil_gm with V_OH held by sources converged. Bias and combiner converged only at ngspice's default reltol. Bias, servo and combiner with coil_gm replaced by resistors failed. None of these helped: DC holds on the pseudo-resistor's inner nodes, gmin or abstol of 1e-15, KLU, 2000 Newton iterations, a second `op` after the first, `op` after a 1 ms transient, a walk down in temperature from 27 C (it failed already at 0 C), and nodesets on the servo's, the combiner's, the bias's or the top-level nodes alone.

## 2. Cause

The circuit has a DC solution at -40 C, but ngspice's own starting state for Newton does not lead to it when the settle-high servo and the combiner are both present. A transient from power-up reaches it without trouble: a 3 ms run with settle high ends with V_OH 12.6 mV and 10.6 mV above vcm at tt, and Newton started from that whole state converges at once. No single device was found to be the cause.

## 3. Fix

The bench is a command bench. Its script runs the testbench netlist twice: a 3 ms transient from `uic` with settle high, whose end state `wrnodev` writes, and then the same netlist with that state as nodesets (the coil model's nodes left out), `op`, and the .ac sweep. The script fails unless the log of the second run shows a Newton solution. At every corner and at -40 C and 105 C the operating point is now found by Newton directly, with V_OH between 1.6 mV and 21.8 mV above vcm on the schematic (`signoff sim signoff/coil_gm.toml transconductor --schematic`).
