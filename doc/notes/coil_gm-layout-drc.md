# Coil transconductor: first DRC of the drawn block

## 1. What was seen

The first GDS from the layout script had two kinds of DRC errors in the kit's KLayout deck (`signoff run signoff/coil_gm.toml --only drc,lvs`). Shapes on every drawn layer were off the 5 nm grid, 672 of them on GatPoly and Cont alone. LU.a was broken six times in the input pair, where P+ active in an NWell lay more than 20 um from its well tie.

## 2. Cause

R_deg was drawn as eight rppd segments of 38.4625 um, a length off the grid, and every row above it was then placed off the grid too. The pair's units are 24 um wide, and the groups of two units in one well had ties only at the group's ends, so the middle of each group was about 24 um from a tie.

## 3. Fix

The R_deg segments are 38.46 um (307.68 um in all against 307.7 um in the schematic, within LVS's 1 %), and every row and element position is rounded to the grid. Each pair unit now has a well tie on both sides. The next run had no DRC error.
