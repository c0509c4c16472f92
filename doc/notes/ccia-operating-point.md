# ccia operating point with settle low

With settle low, the only DC paths to the virtual grounds are the pseudo-resistors, tens of GOhm, and Newton iteration from zero did not converge (gmin and source stepping both failed). The unconverged result shows the virtual grounds near 0.5 V and is meaningless. With settle high, or with ideal 10 GOhm resistors in place of the pseudo-resistors, the same netlist converged.

Every bench that simulates the ccia with settle low must seed its operating point with `.nodeset` on the internal nodes (virtual grounds and outputs at vdd/2, the rest as in stab_ccia.sp). Once seeded, the operating point converged at every corner and temperature that was run. The result has the virtual grounds within 1.5 mV of the outputs at tt.

The seeds alone were not enough at slow. Two of them were fixed voltages up to 0.24 V off there, and Newton needs a few hundred iterations against the default limit of 100, so ngspice fell back to a pseudo-transient whose end is not the operating point, in both settle states at -40 C. stab_ccia now seeds those nodes from vdd/2 and sets itl1 to 1000.
