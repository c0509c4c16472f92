# level_shifter: latches powered up against their input

## Seen
Whole-channel transients at slow stopped with "timestep too small" between 6.10 and 6.17 us of the 10 us supply ramp, named at the hall_bias npn13G2 or at the sense1 phase driver (notes "hall_bias: channel transients stopped at phase edges and in the supply ramp" and "channel: settle runs that did not start"). A copy of the step bench's step transient at slow with trim code 49 and reltol 1e-3 stopped in the same way at 6.149 us (scratch deck, 436 time points). At its last accepted points the five level shifters whose inputs are low in reset (bias, demod, fast, ripple2, sense2) had lat between 1.2 and 1.6 V and lat_b near 0.87 V, with vdd at 1.8 V, and lat fell by 0.17 V within one 60 ns step. All five latches were flipping together while vddl passed 0.66 V.

A scratch testbench of each shifter type alone, driven by a kit buffer and loaded with 0.5 to 1 pF, showed the same at slow. Every latch came up against its input (lat high with the input low, lat_b high with the input high) and flipped when vddl reached about 0.65 V, at 6.2 us. At tt and at ff, -40 C the flip came near 4 us.

## Cause
While vddl ramps, the input or its complement rises with it, and the gate-drain charge of the 10u pull-down on that line lifts the latch node on the far side. Both pull-downs are below threshold at that point, so this charge sets the latch, and it sets it against the input. The pull-down later wins only by contention. The solver takes that part of the ramp in steps of 15 to 60 ns, and a step across the regenerative flip of several latches at once does not converge.

## Fix
Each input is coupled to the latch node on its own side (in to lat, in_b to lat_b) by a 3u x 3u cap_cmim, about 13.5 fF, which outweighs the pull-down's gate-drain charge. In the same testbench every latch now comes up in its input's state, by 5 us at slow and by 2 to 4 us at the other corners, with no flip. A scratch variant of the slow step transient with extra breakpoint sources, which had stopped at 6.167 us with the former cell, ran past the ramp with the new one. With reltol 1e-3 the step transient copy still stopped in the ramp, at 2.775 us (named at the Hall plate node ai), where the start-up of the bias blocks was under way and the hall_bias start-up node sense stood 0.5 V above vdd.

The caps were first tried together with the delay-line change of the note "level_shifter: long pmos in the delay lines stopped Newton at phase edges", and both were taken out in commit 1225484. The sign-off run of that commit (a clean clone, `signoff run signoff/coilsense.toml`) then stopped the step bench's step transient at slow at 6.1674 us of the ramp, the contention described above, so the caps alone went back in commit dcd181e, together with the load on the hall_bias start-up node (note "hall_bias: channel transients stopped at phase edges and in the supply ramp"). No transient of the sign-off run of dcd181e stopped in the supply ramp.

The edges move a little, as the following table shows (scratch testbench, 5 ns input ramps, delays from the start of the ramp to half of vdd, power-up caps alone). The delay lines are those of the design.

| Corner | Plain shifter, rising | Bias overlap, before / after | Demod gap, before / after |
|---|---|---|---|
| slow | 6.24 / 7.03 ns | 7.63 / 7.90 ns | 4.06 / 3.76 ns |
| tt | 5.00 / 5.40 ns | 8.02 / 8.25 ns | 4.59 / 4.35 ns |
| fast | 4.64 / 4.91 ns | 8.76 / 8.97 ns | 5.25 / 5.04 ns |
| ff, 3.6 V, -40 C | 4.16 / 4.38 ns | 5.69 / 5.82 ns | 2.99 / 2.84 ns |

At an edge in_b now swings 0.18 V below vss at most, against 0.13 V before.
