# Coil transconductor: LVS and the schematic's wire loads

## 1. What was seen

With the layout DRC-clean, LVS still failed: "the schematic holds ideal elements, which can't be drawn: XCWP, XCWN" (`signoff run signoff/coil_gm.toml --only drc,lvs`).

## 2. Cause

XCWP and XCWN are the estimated wire loads on V_OH, 50 fF each, written with the kit's `cparasitic`. signoff's LVS counts that element as ideal, because no layout can hold it, and refuses a schematic that contains one.

## 3. Fix

The two lines left circuits/coil_gm.spice, and `signoff run signoff/coil_gm.toml` then passed every check (DRC, LVS with 42 devices and 8 ports matched, extraction, the bandwidth rows and the planted fault). The channel benches first simulated Magic's extraction in their place, which cost too much CPU, and then the schematic with those 50 fF added to the channel's own V_OH wire load. They now simulate the merged extraction, which carries coil_gm's own V_OH wiring (note "Coil transconductor: its extraction in the channel benches"), and circuits/channel.spice keeps 40 fF a side for the runs to the servo and the combiner.
