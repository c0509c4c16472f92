# Coil servo: corner bench at -40 C

## Seen
The servo bench was run at the crossed corners of benches/crossed.toml (`signoff sim benches/crossed.toml servo stab_ccia stab_inverting stab_integrator stab_combiner stab_servo`, commit 0cf8423). At ff, 3.6 V and -40 C (corner ff_high_cold) Newton, gmin stepping and source stepping all failed, ngspice fell back to the pseudo-transient, and benches/post/corner.py refused the run, so servo_corner has no value there. At the three crossings at 105 C and 27 C the operating point came from source stepping and the corner was 11.576 Hz (ss_low_hot), 27.176 Hz (ff_low_hot), 9.555 Hz (tt_wcs_passives) and 21.577 Hz (tt_bcs_passives).

The servo_corner row of the specification is set at 105 C only, so the sign-off run never takes this bench to -40 C.

## Cause
The same as in the note "stab_servo and stab_combiner: operating point seeded from a settle run". The DC-only hold on the integrator's input is enough at 105 C, but from ngspice's own start at -40 C the coil path's high-gain loops stop Newton and both kinds of stepping.

## Fix
Not applied yet, and the case is listed with the crossed corners in the README. A scratch copy of it with the seeding of stab_servo (settle run from a 10 us supply ramp with settle high, every node of the bias, coil_gm, coil_servo and combiner instances seeded by a parameterised .nodeset, `alterparam`, settle low, `reset`, then the existing `op` and `.ac`) reached its operating point by Newton at ff_high_cold. The hold carried -1.51 fA, V_OH sat 2.57 mV apart about 1.816 V and the corner was 18.634 Hz (`signoff sim` of that copy through a scratch configuration holding only this corner and bench).
