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
Partly found. The hall_bias transistor is the element with the tightest convergence test in the channel, so it is named whenever Newton fails near it, whatever the cause. With a 500 uA current source in place of the whole hall_bias, the channel at ff, 3.6 V, -40 C still stopped at a demod edge (0.719633 ms) and the slow corner with code 46 still stopped in the supply ramp (6.154 us), both at xphase.xdrive.xsense1.net1 in the sense1 phase driver of the bench's sequencer model. The hall_bias did add stops of its own: the npn13G2 at a bias edge at ff, -40 C, and its start-up inverter at 3.03 us of the supply ramp at fast with code 103 (note "hall_bias: channel transients stopped at phase edges and in the supply ramp").

## Fix
Not made yet. A first repair of the hall_bias (a cascoded DAC output, a decoupled pg, a pnpMPA core, an ihall clamp and a loaded start-up node, same note) let the channel deck of 749dfad run through on sample 4 at tt and at fast with code 103, but it still stopped at ff, 3.6 V, -40 C in the supply ramp (3.777 us, named at XQ1) and at slow with code 46 in the sense1 phase driver (6.106 us), and the channel bench at slow then stopped at a demod edge (0.769633 ms, XQ1) that the committed block passes. It was not adopted. At reltol 1e-3 the channel still stops in the supply ramp at tt and slow, at tt with the current source in place of the hall_bias too. The stop at slow with code 46 and a demod-edge stop at ff, -40 C were met with the current source as well, so they lie in the phase drivers and level shifters, which is the next place to look. Until then the mismatch rows and the step bench's corner rows stay on the pending list.
