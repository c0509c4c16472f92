# stab_servo and stab_combiner: operating point seeded from a settle run

## Seen
In the sign-off run of `.ci/run` on a clean clone (commit 7ab88dc) signoff noted for both benches that an operating point converged only by ngspice's transient fallback. Every run of both, at tt, slow and fast and at -40 C and 105 C, had "Transient op started" in its log, because both decks began their control section with `optran 0 0 0 1u 1m 0`. The servo_phase_margin, combiner_phase_margin and combiner_cm_phase_margin rows were met there (least 60.28, 87.49 and 64.13 degrees), but about points that were not DC solutions.

A first repair gave both decks the servo bench's DC-only hold on the integrator's input (100 MOhm in series with 1e12 H to its tap, gmin at 1e-15) and a plain `op`. At 105 C every run then converged by source stepping. At -40 C Newton, gmin stepping and source stepping all failed, and ngspice fell back to the pseudo-transient at every corner.

## Cause
With the optran line, ngspice skips Newton and keeps the end of the 1 ms pseudo-transient as the operating point (the cause found in the note "channel: held operating point with settle low"). The servo integrator has not settled by then.

Without it, the coil path is hard to solve from ngspice's own start at -40 C. It holds several high-gain loops on high-impedance nodes: the regulated cascodes of coil_gm on V_OH, the servo's common-mode loop and integrator, and the combiner's common-mode loop. Scratch decks cut from stab_servo at slow, -40 C showed the following.

- With settle high, where the integrator has its 60 kOhm input path, Newton, gmin stepping and source stepping failed as well, also with itl1 at 10000. With settle low and the hold, gshunt at 1e-12 S did not help either.
- With every node seeded by .nodeset from the end of a 1 ms pseudo-transient with settle high, Newton converged in 14 iterations, with settle low and the hold in place.
- Seeds on the servo's nodes alone, on coil_gm and the combiner alone, or on the top-level nodes with the servo and the bias did not converge. A reduction that dropped seeds while Newton still converged ended with 22 nodes spread over coil_gm, coil_servo and the combiner.
- A second `op` of the same circuit did not continue from the first solution. After the pseudo-transient an `op` ran Newton, gmin stepping and source stepping from the start and fell back again, while a .nodeset of that same state converged. The seeds must therefore be .nodeset lines, which ngspice reads only when it loads the circuit.

## Fix
Both decks now find their operating point within one ngspice run, in two parts.

1. The settle run is a 1 ms transient with settle high, started with `uic` from supplies ramped from zero in 10 us, so no operating point is solved for it.
2. Every node of the bias, coil_gm, coil_servo and combiner instances, with the top-level V_OH, output and bias nodes (102 in all), carries a .nodeset whose value is a parameter. The control section sets each parameter to its node's end value with `alterparam`, sets settle low and reloads the circuit with `reset`. Every later analysis, the `op` and each `.ac`, then starts Newton from the settled state.

The DC-only hold on the servo integrator's input and gmin at 1e-15 stay. Each run prints the hold current, the V_OH operating point and how far V_OH moved from the end of the settle run. The loop-gain method (Tian) and the rows are unchanged.

A renamed node of these blocks, in a schematic or in the labels of the drawn coil_gm, stops the deck with an unknown vector, so the seed list must follow the netlists.

The results below come from the run `signoff sim signoff/coilsense.toml stab_servo stab_combiner --corner tt,slow,fast` on commit 0cf8423 with these decks (coil_gm extracted from its layout). Every run reached its operating point, and the one of each `.ac`, by Newton, with no stepping and no pseudo-transient in its log.

The table gives, for each corner and temperature, the hold current, V_OH at the operating point and the margins (stab_servo and stab_combiner print the same operating point, since their DC circuits are equal).

| Corner | Temp (C) | Hold (fA) | V_OH apart (mV) | V_OH common (V) | Moved from settle run (uV) | servo_phase_margin (deg) | combiner_phase_margin (deg) | combiner_cm_phase_margin (deg) |
|---|---|---|---|---|---|---|---|---|
| tt   | -40 | -2.50 | 2.04 | 1.661 | 0.3 | 75.42 | 90.47 | 69.07 |
| tt   | 105 | -7.20 | 2.28 | 1.661 | 0.9 | 79.46 | 89.02 | 67.56 |
| slow | -40 | -2.97 | 1.53 | 1.507 | 0.4 | 66.42 | 91.24 | 71.78 |
| slow | 105 | -6.72 | 1.80 | 1.502 | 0.9 | 75.40 | 90.07 | 70.32 |
| fast | -40 | -1.51 | 2.57 | 1.816 | 0.3 | 83.07 | 89.28 | 65.79 |
| fast | 105 | -8.53 | 2.78 | 1.820 | 1.1 | 83.51 | 87.54 | 64.15 |

The hold does not reach the servo loop's crossing near 14 Hz. With 1e15 H in place of 1e12 H, the tt, -40 C deck of that run gave 75.43 degrees against 75.42 (the deck and cells that signoff wrote for that run, simulated again with only that line changed).

The pseudo-transient end points had understated the servo margin. With coil_gm's schematic at tt, the old deck gave 64.23 and 78.21 degrees at -40 C and 105 C, and this deck 75.41 and 79.46 degrees (`signoff sim signoff/coilsense.toml stab_servo --corner tt` on commit 749dfad, before coil_gm was drawn, and the same with `--schematic` for this deck).

## Check
benches/post/stability.py reads each stability run's log, prints how the operating point was reached, and fails on a pseudo-transient one, as the held and servo benches do (`solution_method` in benches/post/measure.py, tests in tests/test_stability.py). Before that check existed, the logs of the run above were read for "Transient op started" and for stepping notes, and had neither.
