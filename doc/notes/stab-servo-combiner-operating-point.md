# stab_servo and stab_combiner: operating point from a pseudo-transient

## Seen
In the sign-off run of `.ci/run` on a clean clone (commit 7ab88dc) signoff noted for both benches that an operating point converged only by ngspice's transient fallback. Every run of both, at tt, slow and fast and at -40 C and 105 C, has "Transient op started" in its log. The servo_phase_margin, combiner_phase_margin and combiner_cm_phase_margin rows are met there (least 60.28, 87.49 and 64.13 degrees), but about points that are not DC solutions.

## Cause
Both decks start their control section with `optran 0 0 0 1u 1m 0`, put there because the servo integrator's input hangs on its GOhm element alone with settle low. With its first three arguments at 0 ngspice skips Newton and keeps the end of the 1 ms pseudo-transient as the operating point (the cause found for the held benches in the note "channel: held operating point with settle low"). The servo integrator has not settled in 1 ms.

## Tried
Scratch copies of both decks with the servo bench's fix in place of the optran line (a DC-only hold of 100 MOhm in series with 1e12 H from the integrator's input to its tap, gmin at 1e-15, `op`), run by `signoff sim signoff/coilsense.toml stab_servo --schematic` and the same for stab_combiner. At 105 C every run then reached its operating point by source stepping, ending in Newton (tt 79.45, slow 75.39, fast 83.51 degrees servo margin; combiner 88.97/67.53, 90.02/70.30, 87.49/64.13 degrees). At -40 C Newton, gmin stepping and source stepping all failed and ngspice fell back to the pseudo-transient again, at every corner. The change was not kept.

## Open
Pending as stab_servo_operating_point and stab_combiner_operating_point. The next step is to find the node that stops Newton at -40 C in these decks (the held channel benches, which seed every node from a settle run, converge there).
