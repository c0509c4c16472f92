# ripple_loop: margins read with merged resistor strings

## 1 Observation

Once every resistor string of the block was simulated as one rhigh device, stab_integrator at tt read slightly higher slow-mode margins than with the strings as chains of units. The other cells of the deck were the same in all three runs, which the table below compares at both temperature ends.

| Netlist of the strings | pm_dm -40 C | pm_dm 105 C | pm_cm -40 C | pm_cm 105 C |
|---|---|---|---|---|
| chains of 250 kOhm units, no fast tap | 89.81 | 89.82 | 112.03 | 117.44 |
| one device per string or section | 89.89 | 89.90 | 112.51 | 118.28 |
| chains of 125 kOhm units | 89.80 | 89.82 | 111.78 | 117.16 |

In fast mode the merged netlist gives 89.74 and 89.64 deg differential and 113.05 and 118.88 deg common mode, against 89.69, 89.60, 112.37 and 117.82 deg with chains of 125 kOhm units.

## 2 Cause

The kit's rhigh model places the substrate capacitance of a device at its two terminals. A string simulated as one device therefore loses the phase lag of the capacitance along its length. Its ends sit at low-impedance nodes or virtual grounds, where that capacitance does nothing. Most of the common-mode change comes from the 2 MOhm sense resistors, whose own RC lies near the 1.5 MHz crossover of the common-mode loop, and the differential change comes from Rs and Rs'.

## 3 Fix

None is needed. The merged schematic reads the common-mode margin up to about 1 deg high and the differential margin about 0.1 deg high, and both stay far above the specification's limit of 45 deg. Margins compared across this change must be taken from the same netlist form.
