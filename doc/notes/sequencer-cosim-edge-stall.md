# sequencer: phase edges met after a long step

## Seen
With the clock inside Icarus and a d_cosim delay of 1 us or more, the channel deck at tt (cut to 100 us) stopped with "Timestep too small" at the second or third edge of the first phase change: at the bias edge (70.24 us) with a delay of 1 us, at the demod edge (71.13 us) with 1.5 us. The trouble node changed from run to run (sense1, the Hall plate source Ba, the hall_bias transistor XQ1). ngspice cut the step to its minimum there, and the last time point took 1,212 Newton iterations (1,313 with a maximum step of 200 ns). The same stall came with a maximum step of 0.5 us, 200 ns and 100 ns, with maxord=1, with xtrtol=1, with itl4=40, and with extra breakpoints 100 ns ahead of each edge.

## Cause
The analog-clock deck meets every phase edge within about 1 ns of a clock breakpoint, and d_cosim at its 1 ns default delay puts a breakpoint 0.67 ns ahead of each phase edge when it shortens a step. Both give the solver a step under 1 ns into the edge. With the longer delay and no clock, the edges arrived on steps that had grown back to tens of ns after the previous edge, and the make-before-break and break-before-make switching that followed did not converge. Which device keeps Newton from converging there was not found. The deck passed the same edges with a maximum step of 50 ns (3,815 points in 100 us), and with a pulse source, wired only to a resistor, that gave back the analog clock's breakpoints (8,861 points).

## Fix
The wrapper has a ninth output, ahead, that is high for 1 ns before every change of the phases, with its own dac_bridge into a resistor. Its rising edge is a breakpoint 1 ns ahead of each phase edge. With a delay of 1 us the channel deck at tt then passed 100 us with 2,149 points and no message from d_cosim. With the committed delay of 1.25 us the deck passed 520 us at tt (8,969 points, 283 s of CPU) and at slow (9,404 points, 313 s), through reset release, ten phase changes and the fall of settle at 420 us.
