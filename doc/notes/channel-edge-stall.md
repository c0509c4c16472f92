# channel: transients stopped at a phase edge in the hall_bias bandgap

## Seen
Runs of the committed channel and step benches (copies of their decks, one ngspice each) stopped with "timestep too small" in 3 of 14 transients, each in the hall_bias core or at its output:

| Run | Stopped at | Device or node |
|---|---|---|
| channel, tt mismatch sample 4 | 1.16963 ms, a demod edge | xdut.xhbias.xq1 (npn13G2) |
| step bench's step transient, slow, trim code 46 | 1.06963 ms, a demod edge | xdut.xhbias.xq1 |
| step bench's step transient, fast, trim code 103 | 3.03 us, supply ramp | xplate.ai (Hall plate model at the hall_bias output) |

The sign-off run of `.ci/run` on e9a4765 stopped at the same three points. The channel at tt, slow and fast, samples 1, 2, 3 and 5, the step bench at tt and the Hall-gain transients at slow and fast ran through. Sample 4 stopped at the same point with `itl4=100`. With the largest step cut from 1 us to 0.5 us sample 4 ran through (offset 3.64 uT, ripple 11.07 uT), but sample 2, which had run through with 1 us, stopped at 172.8 us in the same transistor, so that change was not kept.

In the sign-off run of `.ci/run` on 880b14b (fast falling at cycle 68, the ccia's fast-mode pairs, the committed hall_bias) every channel run, all five mismatch samples included, and the step bench at tt and fast ran through, but the step transient at slow (trim code 49) stopped at 0.2696 ms, a demod edge, and the channel at ff, 3.6 V, -40 C (outside the sign-off) at 1.06963 ms, both named at xdut.xhbias.xq1. The stops move with any change of the netlist or the run.

## Cause
Two causes found, and not every stop is explained. The hall_bias transistor has the tightest convergence test in the channel, so it is named whenever Newton fails near it, but the two known stops came from the level shifters that the phase drivers feed. A copy of the slow step transient saved from 0.2688 ms showed the last accepted point 2.1 ns after the demod edge, before the kit buffers switched, and the failing steps went down to ngspice's minimum of 1e-17 s. The same stop then became deterministic with sharper dac_bridge edges, without the ahead bridge, or with timed pulse sources, always at the first step after a bias edge, and a deck of the phase drivers and level shifters alone reproduced it. In that deck the trigger was the hv pmos at l=5u in the delay lines of level_shifter_mbb and level_shifter_bbm (note "level_shifter: long pmos in the delay lines stopped Newton at phase edges"). A second fault lay in the supply ramp, where five of the eight level shifters came up against their inputs and flipped together in contention near 6.15 us at slow (note "level_shifter: latches powered up against their input").

## Fix
Not found yet. A second attempt gave the delay lines l=2u devices with cap_cmim loads and each level shifter two 13.5 fF caps that set its power-up state. The runs of that tree (the committed tree of ab96477 with those cells and coil_gm's schematic, `signoff sim` one bench and corner at a time) are listed below.

| Run | Result |
|---|---|
| step bench's step transient, slow, trim code 49 (copy of its deck with the new cells) | ran through, 738 s of CPU, 37,049 points, about 165.8 V/T from the plateau means |
| channel, ff, 3.6 V, -40 C (`signoff sim ... channel --corner fast --at vdd=3.6 --at temp=-40`) | ran through, 858 s, 36,562 points, offset -2.50 uT, ripple 1.00 uT, supply 2.2091 mA |
| channel, tt (`signoff sim ... channel --corner tt`) | stopped at 1.31963 ms, a demod edge, named at XQ1, after 1,328 s and 28,487 points |
| channel, slow (`signoff sim ... channel --corner slow`) | ran through, 893 s, 36,821 points, offset -1.38 uT, ripple 0.22 uT, supply 1.5827 mA |

With the power-up caps alone, before the delay lines changed, the channel at tt stopped at 0.319633 ms, also at a demod edge. The stop at tt is not solved. It lies at a demod edge after the fast mode, where the demodulator, the inverting stage and the ripple loop switch on the demod pairs, none of which were in the reduced deck, and a deck of the phase drivers and level shifters alone now runs the whole 1.625 ms at tt and at slow (32,451 and 33,987 points). The same cells were then run with coil_gm's merged extraction in the sign-off run of commit 75251be (a clean clone, `signoff run signoff/coilsense.toml`, stopped after 50 minutes). There the channel at tt stopped at 1.21963 ms, the step bench's Hall-gain transient at tt at 0.169633 ms and at fast at 3.03061 us in the supply ramp, each named at xdut.xhbias.xq1, so rows met before lost their values, and the level shifters went back to their former cells in commit 1225484.

A reduced deck points at the way a phase edge reaches the solver rather than at one device. One level_shifter_mbb with its former delay line (l=5u), driven by a kit buffer at the slow corner, -40 C, ran 300 us through at six edge times with a pulse source of 1 ns edges, and also with an idle dac_bridge elsewhere in the deck. The same edges passed through an adc_bridge and a dac_bridge stopped at three of the six times, and the d_cosim sequencer with 0.2 ns dac_bridge edges stopped at the first step after the bias edge (69.2406 us, named at the latch node a), where a pulse source with the same edge time ran through. In the d_cosim case the stop stayed at exactly 69.2406 us with trapezoidal integration, with gear limited to first order, with itl4=100, with 10 kOhm and 20 fF between the bias dac_bridge and its buffer, and with a 1 ns ramp on the ahead bridge, whose end then fell on the edge. It went away with 5 ns dac_bridge edges or with 100 kOhm and 100 fF in that place. With the adc_bridge path, 10 kOhm and 20 fF moved the stop by 36 ns but did not remove it. These runs point the next attempt at the way the dac_bridge edges enter the solver.

The sign-off run of commit 1225484 (merged coil_gm, former level shifters) stopped four transients: the channel at slow at 3.07074 us and the step transients at fast and slow at 3.04699 us and 6.1674 us, all in the supply ramp, and mismatch sample 1 at 0.969633 ms, a phase edge ("trouble with node sense1"). The ramp stops were the two faults found in this attempt, the hall_bias start-up node and the latches' power-up contention, and commit dcd181e mends both (notes "hall_bias: channel transients stopped at phase edges and in the supply ramp" and "level_shifter: latches powered up against their input"). In the sign-off run of dcd181e no transient stopped in the ramp, and every run at slow and fast and every mismatch sample ran through, but the channel at tt stopped at 0.519633 ms ("trouble with node demod") and the step bench's Hall-gain transient at tt at 69.6331 us (named at xdut.xhbias.xq1), both at phase edges.

This was the second of three recorded attempts at the rows that these stops leave without a value, which stay on the pending list.
