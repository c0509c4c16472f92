# ripple_loop: lost common-mode sense capacitor

## 1 Observation

stab_integrator ran in a scratch deck but failed under signoff with "Too many parameters for subcircuit type cap_cmim (instance xxdut.xrmn08)".

## 2 Cause

The last unit of the n-side sense string and the p-side sense capacitor had been joined on one line of the netlist. Plain ngspice read the line as a resistor with a length of 77.2 um and dropped the rest without a message, so the scratch runs had lost XCsp and the common-mode sense was unbalanced.

## 3 Fix

The two instances are on separate lines again. The common-mode margins in this block's records come from runs with both sense capacitors in place.
