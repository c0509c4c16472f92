# inverting_stage: margins read with merged resistor strings

## Seen
With R2 (twenty 50 kOhm units) and the 2 MOhm common-mode sense resistors simulated as one rhigh device each, stab_inverting at tt read 88.20 and 88.59 deg differential and 80.48 and 82.68 deg common mode at -40 C and 105 C, against 83.84 and 84 deg (least of both temperatures) with the strings as chains of units. `signoff sim signoff/coilsense.toml stab_inverting` at slow and fast gave 88.20 and 88.24 deg differential and 81.68 and 78.75 deg common mode.

## Cause
The kit's rhigh model puts a device's substrate capacitance at its two terminals, as in the note "ripple_loop: margins read with merged resistor strings". Chains of units spread it along R2, which added phase lag in the differential loop, and along the sense resistors, whose RC lies near the common-mode crossover.

## Fix
None is needed. Every margin stays above the specification's limit of 45 deg. Merging the 20 units of R2 into one device of 674 um also drops the end resistances of 19 units, so R2 reads 996.5 kOhm in place of 999.5 kOhm at tt (an op of both forms), 0.3 % less gain in simulation than the drawn units give, which the gain-match trim absorbs.
