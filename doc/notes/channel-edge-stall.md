# channel: transients stopped at a phase edge in the hall_bias bandgap

## Seen
Runs of the committed channel and step benches (copies of their decks, one ngspice each) stopped with "timestep too small" in 3 of 14 transients, each in the hall_bias core or at its output:

| Run | Stopped at | Device or node |
|---|---|---|
| channel, tt mismatch sample 4 | 1.16963 ms, a demod edge | xdut.xhbias.xq1 (npn13G2) |
| step bench's step transient, slow, trim code 46 | 1.06963 ms, a demod edge | xdut.xhbias.xq1 |
| step bench's step transient, fast, trim code 103 | 3.03 us, supply ramp | xplate.ai (Hall plate model at the hall_bias output) |

The sign-off run of `.ci/run` on e9a4765 stopped at the same three points. The channel at tt, slow and fast, samples 1, 2, 3 and 5, the step bench at tt and the Hall-gain transients at slow and fast ran through. Sample 4 stopped at the same point with `itl4=100`. With the largest step cut from 1 us to 0.5 us sample 4 ran through (offset 3.64 uT, ripple 11.07 uT), but sample 2, which had run through with 1 us, stopped at 172.8 us in the same transistor, so that change was not kept.

## Cause
Not found. Each stop lies where the bias phase or the supply ramp moves the hall_bias output ihall fast, and Newton fails in the VBIC model with the step already at its minimum. A likely path, not checked yet, is the gate-drain capacitance of the 279 um DAC base device XMbase, which couples a step of ihall into the branch gate pg that feeds XQ1's branch.

## Fix
Not made yet. The next step is to hold pg against such kicks, for example with a cmim decoupling capacitor from pg to vdd or a cascode on the DAC outputs, which also keeps the phase switching out of the reference current, and to run every corner and sample again. Until then the mismatch rows and the step bench's corner rows stand on the pending list.
