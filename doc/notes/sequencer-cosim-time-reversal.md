# sequencer: time reversal in d_cosim with the clock inside Icarus

## Seen
With clk and rst_n made by Verilog delays in a wrapper around the sequencer and d_cosim at its default delay of 1 ns, the channel deck at tt (cut to 100 us) printed "Error: time reversal (2.275625e-05->2.241240854e-05) in Icarus Shim VPI!" and a second one at 22.707 us, with the d_cosim message "XSPICE time is behind vtime" (XSPICE 22.412 us, Cosim 22.756 us). The same run also gave "WARNING: output scheduled with impossible delay" at its first time point. 22.75625 us is the rise of ripple1 at the end of its blanking, the second output change after reset.

## Cause
d_cosim has no inputs here, so at each accepted step it advances Icarus to the step's end. When an output changes more than the d_cosim delay before that time, d_cosim leaves Icarus stopped at the change and sets a temporary breakpoint just after it, so that ngspice takes the step again, shorter. In the run above that shortened step, which started up to 1 us earlier, was rejected in its turn, and the next accepted point (22.412 us) lay before the time Icarus had already reached. The shim cannot run Icarus backwards, so it reports the reversal. The ripple1 output itself still reached ngspice at the right time, but signoff voids any log with the error.

## Fix
The d_cosim delay is 1.25 us, longer than the largest time step of the channel benches (1 us). The time from an output change in Icarus to the end of the step that sees it can then never exceed the delay, so d_cosim never shortens a step and every output reaches ngspice exactly one delay after Icarus made it. The wrapper module sequencer_clock runs its clock and reset early by that delay, so the phases reach the channel at the times of the analog-clock deck. The reset is asserted by a nonblocking assignment at time zero, so the outputs are defined from the first step and the first clock edge changes nothing. Runs with the longer delay printed no d_cosim message at all, but they stalled at the phase edges until the change in the note "sequencer: phase edges met after a long step". With both changes the channel deck cut to 520 us ran clean at tt and at slow.
