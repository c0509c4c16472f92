# level_shifter: long pmos in the delay lines stopped Newton at phase edges

## Seen
The channel and step transients stopped with "timestep too small" at phase edges, named at the hall_bias npn13G2, at a node of the phase drivers or at a level shifter node, and each change of the netlist or of the run moved the stop to another edge (notes "channel: transients stopped at a phase edge in the hall_bias bandgap" and "hall_bias: channel transients stopped at phase edges and in the supply ramp"). A copy of the step bench's step transient at slow with trim code 49 stopped at 0.269633 ms, 2.1 ns after the demod edge. The kit buffers had not started to switch (their inputs stood at 0.46 V), and the last failed step was the minimum step of ngspice, 1e-17 s, which is 1e-11 of the largest step.

The stop became deterministic with other phase drivers. With 0.2 ns or 1 ns edges from the dac_bridge in place of 5 ns, with the ahead bridge removed, or with the phases from timed pulse sources, the channel stopped at the first step after a bias edge (69.24 us or 369.24 us), at slow and at ff, 3.6 V, -40 C alike. A scratch deck of the phase drivers, the eight level shifters and 0.2 to 1 pF loads reproduced the stop at 69.24 us in 5 s of CPU with 0.2 ns edges. In that deck, Sparse or KLU, gear or trapezoidal integration and a largest step of 0.2 us all stopped in the same way.

## Cause
Taking that deck apart one device at a time left the inner shifter of level_shifter_mbb and the first inverter of its delay line. The stop came with the pmos of that inverter at l=5u (w=1u), and also at 4u and 10u. It went away at 3u and 2u, with only the nmos, and with a plain 15 fF capacitor in place of the pmos. The hv pmos model at these lengths keeps Newton from converging on its gate node at the first step after an edge, at any step size, while nothing in the circuit has yet moved. A 100 MOhm load on the inverter output did not help, so a pmos standing at zero drain current is not the cause. Why the model does this was not found. The hall_bias transistor and the phase-driver nodes were named only because the last Newton iteration, taken at the minimum step, failed first there.

## Fix
Tried, and not kept in the design. Both delay lines (level_shifter_mbb and level_shifter_bbm) were given l=2u devices of the same widths, with cap_cmim loads on the four delay nodes to set the delay, 7u x 7u in level_shifter_mbb and 6u x 6u in level_shifter_bbm. The reduced deck that stopped at 69.24 us now runs its 300 us with 0.2 ns edges at slow and at ff, 3.6 V, -40 C.

The timing of the pairs is compared in the following table, from the scratch testbench of the note "level_shifter: latches powered up against their input" (5 ns input ramps, rising input, the cells as committed against the tried ones).

| Corner | Bias overlap, committed / tried | Demod gap, committed / tried |
|---|---|---|
| slow | 7.63 / 9.09 ns | 4.06 / 4.19 ns |
| tt | 8.02 / 8.60 ns | 4.59 / 4.16 ns |
| fast | 8.76 / 8.39 ns | 5.25 / 4.15 ns |
| ff, 3.6 V, -40 C | 5.69 / 5.32 ns | 2.99 / 2.41 ns |

This removed the two known stops of the whole channel but not every stop at a demod edge. With coil_gm's merged extraction the sign-off run of commit 75251be stopped the channel at tt and the step bench at tt and fast, so the cells went back to l=5u in commit 1225484 (note "channel: transients stopped at a phase edge in the hall_bias bandgap"). The same note gives a reduced deck in which a pulse source drives this delay line through every edge while the dac_bridge path stops, so the device is not the whole cause.

In the third attempt at these stops (note "channel: transients stopped at a phase edge in the hall_bias bandgap") the whole channel's Hall-gain deck at tt, with these cells at l=5u, stopped at the same bias edge with 1 ns and 0.2 ns dac_bridge edges but went through it with the same edges from real_to_v ramps, and with 1 ns edges from a PWL source on the bias phase. The way the edge is brought in therefore matters as much as the device.
