# Coil transconductor: LVS and the schematic's wire loads

## 1. What was seen

With the layout DRC-clean, LVS still failed: "the schematic holds ideal elements, which can't be drawn: XCWP, XCWN" (`signoff run signoff/coil_gm.toml --only drc,lvs`).

## 2. Cause

XCWP and XCWN are the estimated wire loads on V_OH, 50 fF each, written with the kit's `cparasitic`. signoff's LVS counts that element as ideal, because no layout can hold it, and refuses a schematic that contains one.

## 3. Fix

Not made in this change. The wire loads must leave circuits/coil_gm.spice when coil_gm is drawn, and that must land together with the layout key of coil_gm in signoff/coilsense.toml, so that the channel benches lose the estimate only when they gain the extracted wiring (24 fF on voh_p, 27 fF on voh_n). In a copy of the project with the two lines removed, `signoff run signoff/coil_gm.toml` passed every check (DRC, LVS with 42 devices and 8 ports matched, extraction, the bandwidth rows and the planted fault). Until then the configuration's lvs check, and the faults check that rests on it, fail.
