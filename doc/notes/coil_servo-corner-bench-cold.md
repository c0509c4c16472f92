# Coil servo: corner bench at -40 C

## Seen
The servo bench was run at the crossed corners of benches/crossed.toml (`signoff sim benches/crossed.toml servo stab_ccia stab_inverting stab_integrator stab_combiner stab_servo`, commit 0cf8423). At ff, 3.6 V and -40 C (corner ff_high_cold) Newton, gmin stepping and source stepping all failed, ngspice fell back to the pseudo-transient, and benches/post/corner.py refused the run, so servo_corner has no value there. At the three crossings at 105 C and 27 C the operating point came from source stepping and the corner was 11.576 Hz (ss_low_hot), 27.176 Hz (ff_low_hot), 9.555 Hz (tt_wcs_passives) and 21.577 Hz (tt_bcs_passives).

The servo_corner row of the specification is set at 105 C only, so the sign-off run never takes this bench to -40 C.

## Cause
The same as in the note "stab_servo and stab_combiner: operating point seeded from a settle run". The DC-only hold on the integrator's input is enough at 105 C, but from ngspice's own start at -40 C the coil path's high-gain loops stop Newton and both kinds of stepping.

## Fix
benches/servo.sp now finds its operating point as stab_servo does. A 1 ms settle run with settle high starts with `uic` from supplies ramped from zero in 10 us. Every node of the bias, coil_gm, coil_servo and combiner instances, with the top-level V_OH, output and bias nodes (102 in all), carries a .nodeset whose value is a parameter, set to the node's end value by `alterparam`. settle is then set low, the circuit is reloaded with `reset`, and the `op` and the `.ac` start Newton from the settled state. The DC-only hold and gmin at 1e-15 stay. corner.py reads run.log and fails on a pseudo-transient operating point or on stepping that never completed (`solution_method`, tests in tests/test_measure.py).

Every run below reached its operating point by Newton, with no stepping and no pseudo-transient in its log. The row's own corners at 105 C come from `signoff sim signoff/coilsense.toml servo --corner tt,slow,fast -j 2`, the same at -40 C from that command with `--at temp=-40`, and ff_high_cold from `signoff sim benches/crossed.toml servo --corner ff_high_cold` (coil_gm extracted there, its schematic in the others). The three runs of each sign-off corner command took 10 to 13 s together on 2 cores, and the ff_high_cold run 35 s with the extracted coil_gm.

The table gives the hold current, V_OH at the operating point and the corner for each run.

| Corner | Temp (C) | Hold (fA) | V_OH apart (mV) | V_OH common (V) | corner_hz |
|---|---|---|---|---|---|
| tt           | 105 | -3.43 | 2.277 | 1.661 | 16.638 |
| slow         | 105 | -6.72 | 1.795 | 1.503 | 11.575 |
| fast         | 105 | -8.46 | 2.781 | 1.820 | 26.225 |
| tt           | -40 | -2.50 | 2.040 | 1.662 | 11.032 |
| slow         | -40 | -2.97 | 1.534 | 1.507 | 7.548 |
| fast         | -40 | -4.15 | 2.568 | 1.816 | 18.631 |
| ff_high_cold | -40 | -1.51 | 2.568 | 1.816 | 18.634 |

At 105 C the corners equal those of the sign-off run of commit 880b14b (16.64, 11.58 and 26.23 Hz). At ff_high_cold the seeded deck gives the 18.634 Hz of the scratch copy, within the specification's limit of 50 Hz.
