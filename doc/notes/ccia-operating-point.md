# ccia operating point with settle low

With settle low, the only DC paths to the virtual grounds are the pseudo-resistors, tens of GOhm, and Newton iteration from zero did not converge (gmin and source stepping both failed). The unconverged result shows the virtual grounds near 0.5 V and is meaningless. With settle high, or with ideal 10 GOhm resistors in place of the pseudo-resistors, the same netlist converged.

Every bench that simulates the ccia with settle low must seed its operating point with `.nodeset` on the internal nodes (virtual grounds and outputs at vdd/2, the rest as in stab_ccia.sp). Once seeded, the operating point converged at every corner and temperature that was run. The result has the virtual grounds within 1.5 mV of the outputs at tt.
