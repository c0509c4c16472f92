# channel: transient too slow for CI

## Seen
A 100 us run of the whole channel with the 2.56 MHz clock as an analog pulse source took 228 s of CPU, about 100 time points per microsecond, so the 2.5 ms channel run would take about 95 minutes.

## Cause
Every corner of the clock pulse is a breakpoint, and each one restarts the time step small. With XSPICE devices in the circuit ngspice also cuts trtol from 7 to 1.

## Fix
The clock is a digital oscillator (d_osc) feeding d_cosim, so the solver meets its events without resolving edges, and `.options xtrtol=7` restores the usual truncation tolerance. A 200 us power-up run then took 143 s with about 16 points per microsecond. The first digital-clock runs stalled with "timestep too small" at a bias phase edge inside the make-before-break level shifter. Estimated wire loads on the latch nodes did not change that, and 5 ns edges from the dac_bridge (in place of 1 ns) did. A reltol of 1e-3 stalled the bandgap transistors during power-up, so reltol stays at 1e-4 with Gear integration.
