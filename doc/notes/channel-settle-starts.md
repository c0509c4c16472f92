# channel: settle runs that did not start

## Seen
After the resistor strings were merged and the fast-mode switches added, the bandwidth bench at slow, -40 C (sign-off runs of 3f1ed28 and fdf3499) failed in every start of its settle run: the 10 us supply ramp stopped at 6.16 us with "timestep too small" in the hall_bias npn13G2, the same ramp with first steps of 1 us stopped at 6.17 us, and the pseudo-transients with 10 ns and 2 ns steps failed at their first time point (Hall plate node, out_p). The noise bench at the same corner, whose deck differs only by two 1e-18 F capacitors, went through from the 10 us ramp. The step bench's settle run with settle high failed its ramp at slow in the same transistor and went through from the 10 ns pseudo-transient. Its first version, `op` with settle high from the supplies at zero, did not converge at tt, even with ngspice's stepping.

## Cause
The bandgap's npn13G2 stops Newton during the ramp at -40 C in a way that moves with any small change of the circuit or of the first step (note "channel: transients stopped at a phase edge in the hall_bias bandgap"). Copies of the deck halted after 15 us stopped in the same way with a 30 us ramp, with the default vntol and abstol, with first steps of 100 ns, with reltol 1e-3 and with rshunt 1e12, and went through with a 3 us ramp and with trapezoidal integration.

## Fix
The settle runs try a 3 us supply ramp after the other starts, with which the bandwidth run at slow, -40 C went through (sign-off run of e9a4765, 7.14 MHz). The starts that already went through are unchanged, and the bench names each failed start and its log. The step bench's coil gain takes its operating point after a 2 ms settle run with settle high, through the same starts.
