# sequencer: two counts for every clock edge in d_cosim

## Seen
In the first co-simulation of the sequencer, sense1 fell after 64 clock cycles instead of 128, the sense gap was one cycle instead of two, and settle fell after 512 cycles.

## Cause
The adc_bridge between the analog clock and Icarus had an unknown band between in_low and in_high. Each rising edge then reached Icarus as 0 to X and X to 1, and Verilog counts both as rising edges.

## Fix
The bridge has a single threshold at vddl/2. The sequencer then showed a gap of exactly two cycles, bias changing in its middle, the eight-cycle blanking and settle falling after four spinning periods.
