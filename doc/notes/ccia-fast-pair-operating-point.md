# ccia: operating point with the fast-mode pairs

## Seen
With the fast-mode pairs first drawn with middle nodes of their own and an nmos switch from vpr to their gates (vpf), stab_ccia (`signoff sim signoff/coilsense.toml stab_ccia --corner tt,slow,fast`) found no operating point at fast, -40 C with settle low: gmin stepping, source stepping and the pseudo-transient all failed, and the row gave no value. At slow, -40 C all eight analyses took their operating point from the pseudo-transient. The same bench on the cell without the fast-mode devices converged by Newton at slow, -40 C.

## Cause
With fast low, the new middle nodes sit between two pmos with their gates at vdd and float at the cold corners. Sharing the pair's middle nodes cured fast, -40 C, but slow, -40 C still fell back in every analysis. Operating points of copies of that run, with one device removed at a time, located the rest in the nmos switch, off between vpf at vdd and vpr: without it, or with a pmos in its place, Newton converged in both settle states. A longer nmos (1u/2u) failed as well.

## Fix
The fast-mode pairs share the middle nodes mrp and mrn of the pairs beside them. Both halves of each pair are alike, so tying the middle nodes together gives the conductance of two separate pairs in parallel. The switch from vpr to vpf is a 1u/0.45u pmos in its own well at vpf, gated by fast_b, so the ccia takes both fast and fast_b. stab_ccia seeds vpf at vdd. Every run of stab_ccia at tt, slow and fast (-40 C and 105 C) then converged by Newton in both settle states (note "ccia DC path with settle low", section 5).
