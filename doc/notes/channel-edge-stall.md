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

## First causes found
Two causes found, and not every stop is explained. The hall_bias transistor has the tightest convergence test in the channel, so it is named whenever Newton fails near it, but the two known stops came from the level shifters that the phase drivers feed. A copy of the slow step transient saved from 0.2688 ms showed the last accepted point 2.1 ns after the demod edge, before the kit buffers switched, and the failing steps went down to ngspice's minimum of 1e-17 s. The same stop then became deterministic with sharper dac_bridge edges, without the ahead bridge, or with timed pulse sources, always at the first step after a bias edge, and a deck of the phase drivers and level shifters alone reproduced it. In that deck the trigger was the hv pmos at l=5u in the delay lines of level_shifter_mbb and level_shifter_bbm (note "level_shifter: long pmos in the delay lines stopped Newton at phase edges"). A second fault lay in the supply ramp, where five of the eight level shifters came up against their inputs and flipped together in contention near 6.15 us at slow (note "level_shifter: latches powered up against their input").

## Second attempt
The second attempt gave the delay lines l=2u devices with cap_cmim loads and each level shifter two 13.5 fF caps that set its power-up state. The runs of that tree (the committed tree of ab96477 with those cells and coil_gm's schematic, `signoff sim` one bench and corner at a time) are listed below.

| Run | Result |
|---|---|
| step bench's step transient, slow, trim code 49 (copy of its deck with the new cells) | ran through, 738 s of CPU, 37,049 points, about 165.8 V/T from the plateau means |
| channel, ff, 3.6 V, -40 C (`signoff sim ... channel --corner fast --at vdd=3.6 --at temp=-40`) | ran through, 858 s, 36,562 points, offset -2.50 uT, ripple 1.00 uT, supply 2.2091 mA |
| channel, tt (`signoff sim ... channel --corner tt`) | stopped at 1.31963 ms, a demod edge, named at XQ1, after 1,328 s and 28,487 points |
| channel, slow (`signoff sim ... channel --corner slow`) | ran through, 893 s, 36,821 points, offset -1.38 uT, ripple 0.22 uT, supply 1.5827 mA |

With the power-up caps alone, before the delay lines changed, the channel at tt stopped at 0.319633 ms, also at a demod edge. The stop at tt is not solved. It lies at a demod edge after the fast mode, where the demodulator, the inverting stage and the ripple loop switch on the demod pairs, none of which were in the reduced deck, and a deck of the phase drivers and level shifters alone now runs the whole 1.625 ms at tt and at slow (32,451 and 33,987 points). The same cells were then run with coil_gm's merged extraction in the sign-off run of commit 75251be (a clean clone, `signoff run signoff/coilsense.toml`, stopped after 50 minutes). There the channel at tt stopped at 1.21963 ms, the step bench's Hall-gain transient at tt at 0.169633 ms and at fast at 3.03061 us in the supply ramp, each named at xdut.xhbias.xq1, so rows met before lost their values, and the level shifters went back to their former cells in commit 1225484.

A reduced deck points at the way a phase edge reaches the solver rather than at one device. One level_shifter_mbb with its former delay line (l=5u), driven by a kit buffer at the slow corner, -40 C, ran 300 us through at six edge times with a pulse source of 1 ns edges, and also with an idle dac_bridge elsewhere in the deck. The same edges passed through an adc_bridge and a dac_bridge stopped at three of the six times, and the d_cosim sequencer with 0.2 ns dac_bridge edges stopped at the first step after the bias edge (69.2406 us, named at the latch node a), where a pulse source with the same edge time ran through. In the d_cosim case the stop stayed at exactly 69.2406 us with trapezoidal integration, with gear limited to first order, with itl4=100, with 10 kOhm and 20 fF between the bias dac_bridge and its buffer, and with a 1 ns ramp on the ahead bridge, whose end then fell on the edge. It went away with 5 ns dac_bridge edges or with 100 kOhm and 100 fF in that place. With the adc_bridge path, 10 kOhm and 20 fF moved the stop by 36 ns but did not remove it. These runs point the next attempt at the way the dac_bridge edges enter the solver.

The sign-off run of commit 1225484 (merged coil_gm, former level shifters) stopped four transients: the channel at slow at 3.07074 us and the step transients at fast and slow at 3.04699 us and 6.1674 us, all in the supply ramp, and mismatch sample 1 at 0.969633 ms, a phase edge ("trouble with node sense1"). The ramp stops were the two faults found in this attempt, the hall_bias start-up node and the latches' power-up contention, and commit dcd181e mends both (notes "hall_bias: channel transients stopped at phase edges and in the supply ramp" and "level_shifter: latches powered up against their input"). In the sign-off run of dcd181e no transient stopped in the ramp, and every run at slow and fast and every mismatch sample ran through, but the channel at tt stopped at 0.519633 ms ("trouble with node demod") and the step bench's Hall-gain transient at tt at 69.6331 us (named at xdut.xhbias.xq1), both at phase edges.

## Third attempt
The step bench's Hall-gain transient at tt (trim code 64, its deck as the sign-off run of dcd181e wrote it, cut at 75 us) stopped at 69.6331 us in 53 s of CPU, 1.87 ns into the demod and ripple1 ramps of a half-period edge, with the kit buffers' inputs at 0.45 V and nothing downstream yet moving. Copies of that deck, and the channel bench at tt (`signoff sim ... channel --corner tt --samples 0`), were run with one change each. The results are listed below. Runs marked whole ran the full 1.72 ms of the Hall-gain transient, and the others 75 us. CPU times are from up to eight runs sharing the 8 cores.

| Phase bridge | Integration | Other change | Result |
|---|---|---|---|
| dac_bridge, 5 ns | gear | none | stopped at 69.6331 us (demod edge) |
| dac_bridge, 1 ns | gear | none | stopped at 69.2406 us (bias edge), at xdut.xls_b.a |
| dac_bridge, 0.2 ns | gear | none | stopped at 69.2406 us |
| dac_bridge, 1 ns | trapezoidal | none | stopped at 69.2406 us |
| dac_bridge, 0.2 ns | trapezoidal | none | stopped at 69.2406 us |
| dac_bridge, 5 ns | gear | ahead bridge removed | stopped at 69.2406 us |
| dac_bridge, 1 ns | gear | bias from a PWL source with the same 1 ns ramp | passed the bias edge, stopped at 69.6313 us (demod edge), at xdut.xls_d.a |
| dac_bridge, 20 ns | gear | none, whole | stopped at 0.569638 ms |
| dac_bridge, 20 ns | gear | channel at tt | stopped at 0.469638 ms |
| dac_bridge, 5 ns | gear | delay lines at l=2u (the second attempt's cells), whole | stopped at 1.16963 ms |
| dac_bridge, 5 ns | gear | same cells, channel at tt | stopped at 0.419633 ms |
| dac_bridge, 20 ns | gear | same cells, whole | stopped at 1.56964 ms |
| dac_bridge, 5 ns | gear | 10 kOhm and 1 pF, then a unity VCVS, before each buffer, whole | ran through, 40,486 points, 1,164 s |
| dac_bridge, 5 ns | gear | same, channel at tt | ran through, 38,190 points, 1,309 s, offset -1.91 uT |
| dac_bridge, 5 ns | trapezoidal | none, whole | ran through, 27,658 points, 890 s |
| dac_bridge, 5 ns | trapezoidal | channel at tt | ran through, 25,886 points, 930 s, offset -1.90 uT |
| real_to_v, 5 ns | gear | none, whole | ran through, 38,094 points, 1,106 s |
| real_to_v, 5 ns | gear | channel at tt | ran through, 35,949 points, 1,219 s, offset -1.90 uT |
| real_to_v, 1 ns | gear | none | ran through |
| real_to_v, 0.2 ns | gear | none | ran through |
| real_to_v, 5 ns | gear | ahead bridge removed | stopped at 68.5978 us |

With the dac_bridge, sharp edges stopped the solver at the first step after the bias edge under gear and trapezoidal integration alike, and a PWL source with the same ramp in place of the bias bridge went through that edge. With real_to_v, edges of 0.2 ns, 1 ns and 5 ns went through it. The dac_bridge computes each output from its value at the last accepted point plus the slope times the step, and it sets a breakpoint at the end of each ramp from inside the analog call. real_to_v gives the ramp as a fixed function of time from the event. Why the dac_bridge's way stops Newton at every step size was not found in ngspice. real_to_v sets no breakpoints, so the ahead bridge is still needed to make ngspice meet each edge with a short step.

The phases were then given real_to_v ramps of 5 ns (d_to_real, then real_to_v, one pair each), and the spinning transients trapezoidal integration for its fewer time points. The sign-off run of that tree (commit bcf05ba, `signoff run signoff/coilsense.toml` on a clean clone) stopped five transients. Four lay in the supply ramp, between 2.03 and 3.07 us: the channel at fast, the step bench's Hall-gain transient at slow and its step transients at tt and fast, named at xdut.xhbias.xq1 or at the plate node xplate.ai, where the start-up circuit switches. Mismatch sample 1 stopped at 0.772759 ms, the ripple edge at the end of a blanking. The channel at ff, 3.6 V, -40 C ran through (offset -2.50 uT, ripple 1.22 uT, supply 2.208 mA, 1,012 s, 26,929 points). That run changed two things at once. Trapezoidal integration was withdrawn first, because gear with the dac_bridge had passed every supply ramp of the sign-off run of dcd181e.

With gear again and the real_to_v ramps kept (commit 3ee5bbe, the same command on a clean clone), the channel at tt ran through for the first time since the merged coil_gm (offset -1.90 uT, ripple 0.35 uT, supply 2.0975 mA, 1,184 s, 35,949 points), and so did the step bench at tt (trim code 74, gain 197.06 V/T, settle 0.139 us) and at fast (code 107, 237.50 V/T, 0.138 us). Three transients stopped instead: the channel at slow at 3.01191 us in the supply ramp, mismatch sample 1 at 0.319633 ms and the Hall-gain transient at slow at 1.06963 ms, both at half-period edges, each named at xdut.xhbias.xq1. The mismatch rows, met before, then had no value for sample 1, and the channel at ff, 3.6 V, -40 C stopped at 0.519633 ms. The phases went back to the dac_bridge in commit 675367a, so the benches are again those of the sign-off run of dcd181e, whose two stops lie only at tt.

## Cause
At the fifth round of the design review (design review, section 6), the saved nodes of one stop were read from a copy of the Hall-gain transient at tt with `save all` from a few us before it. They showed the last accepted point 2 ns into a bias ramp, with a kit buffer's input at 0.49 V, its inner node just leaving 1.2 V and nothing else moving. Newton failed there at every step size down to ngspice's floor, so this is a Newton failure and not a truncation one. The node that ngspice names is the first in its own order that failed the test, which is why the Hall plate's inner nodes and the bandgap transistor were named. The Hall bias, the level shifters and the bridge type were not the cause, and each change to them only moved the stops. A kit buffer (sg13g2_buf_2) stood between each bridge and its level shifter, and the channel has nodes with no capacitance of their own.

## Fix
Three changes to the spinning transients, with no circuit changed.

| Change | Where |
|---|---|
| `cshunt=1e-15` in the options of the channel deck and of the step bench's Hall-gain and step transients, 1 fF from every node to ground, less than any drawn node carries | benches/channel.sp, benches/step.py |
| each level shifter input driven through 1 kOhm from its dac_bridge (5 ns edges), the logic's output stage as a Thevenin source, in place of the kit buffer | benches/models/sequencer.spice |
| the phases held low until 12 us, after the 10 us supply ramp, with ahead leading that edge too | benches/models/sequencer_clock.sv |

The third line is needed by the second. The bridge's high level is the final vddl, so without a buffer on vddl the phases stood at 1.2 V while vddl was still ramping, and the channel at the fast corner then stopped at 3.04 us in the supply ramp. Settle runs, operating points, .ac and .noise keep their nodes as drawn and the held phases their buffers, because there 1 fF more on the servo's pseudo-resistor nodes moved the state that a 2 ms settle run reached at -40 C by up to 1 V, and Newton failed from that nodeset.

The runs that chose these changes were made at the same review, on copies of commit 470b828 (`signoff sim`, 10 to 14 runs sharing the 8 cores), and were not repeated here. They are listed below.

| Change | Runs | Result |
|---|---|---|
| cshunt in every analysis | channel at tt, slow, fast, 5 samples at each, ff at 3.6 V and -40 C | all 19 ran through |
| same | step at tt and slow | the coil gain's operating point failed after its settle run |
| cshunt in the spinning transients only | step at tt, slow, fast | the tt Hall-gain transient stopped at 1.46924 ms, a bias edge |
| same, and 10 kOhm with 1 pF before each kit buffer | channel at 3 corners, 5 samples, step | three stops |
| same, and 1 kOhm sources in place of the kit buffers | channel at tt, slow, 5 samples, ff at 3.6 V and -40 C, step at tt and slow | every phase edge went through, but the fast corner stopped at 3.04 us in the supply ramp |
| same, and the phases held low until 12 us | channel at tt, slow, fast, 5 samples, ff at 3.6 V and -40 C, ss at 3.0 V and 105 C, step at tt, slow, fast | all ran through, 32,100 to 34,800 time points a channel run |

The committed change (commit 082d466) was then run with `signoff sim`, four runs sharing the 8 cores. Each ran to its end.

| Run | Figures | CPU and time points |
|---|---|---|
| channel at tt | offset -1.55 uT, ripple 0.41 uT, supply 2.0975 mA | 428 s, 33,794 points |
| channel at ff, 3.6 V, -40 C | offset -2.28 uT, ripple 0.95 uT, supply 2.2081 mA | 441 s, 34,653 points |
| channel at ss, 3.0 V, 105 C | offset -1.00 uT, ripple 0.28 uT, supply 2.1249 mA | 389 s, 32,080 points |
| step at tt | trim code 74, gain 197.18 V/T, settle 0.1392 us | Hall gain 450 s and 40,597 points, step 365 s and 34,127 points |

The channel waveform at tt was read from its record. The phases stay low through the supply ramp, settle rises at 12 us, and the output settles to its offset before the window. Why a kit buffer's first switching step failed Newton while a 1 kOhm source does not was not found in ngspice, so the cause above is where the stops start, not their mechanism. Without the node floor the 1 kOhm sources were not tried.

The sign-off run of `.ci/run` on a clean clone of commit 8a80cb8 then ran every transient to its end, the channel at three corners and on five mismatch samples and the step bench at three corners, and met every row that those benches judge (README, section 2).
