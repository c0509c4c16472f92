# step: trim set inside one transient

## Seen
The step bench runs a Hall-gain transient at code 64 (1.72 ms) and then a second transient at the trimmed code (1.65 ms), about 37 minutes of CPU at tt and at fast in the sign-off run of commit 880b14b. A single-transient form of benches/step.py was built and run on the working tree (`signoff sim signoff/coilsense.toml step --corner tt`, the same with `--corner fast`). It stopped at the end of the Hall-gain windows (1.720 ms), evaluated the trim rule in ngspice (`meas` over the same windows, then `let`), set the new code with `alter`, resumed, returned the field from -2 mT to zero in 10 us, waited 7 periods and then applied the 1 mT step and the +-5 mT levels of the two-transient bench. Its results are given in the following table, with the two-transient bench's figures from the sign-off run of 880b14b in parentheses.

| Corner | Code | gain_vpt (V/T) | settle_us | 1 mT step settled (mV) | CPU (s) | Time points |
|---|---|---|---|---|---|---|
| tt   | 74 (74)   | 196.803 (197.02) | 0.1378 (0.138) | 197.12 (197.35) | 1,370 | 69,130 |
| fast | 107 (107) | 231.685 (237.47) | 0.1319 (0.137) | 231.72          | 1,454 | 66,830 |

The mechanics held. The Hall bias current (the plate's terminal currents summed and halved) moved by +3.99 % at tt and +17.16 % at fast against +4.00 % and +17.20 % from the DAC's units, the sequencer's demod phase kept its edges through the stop, and ngspice's CPU and point counts ran on through `resume`. On the way three faults of the bench were met and mended.

1. A `stop when time ge` condition stays armed and fired again at the first point after `resume` ("condition met: stop when time >= 5e-05" a second time). `delete all` before `resume` cleared it.
2. Trim pins behind 100 kOhm and 10 pF stopped the supply ramp at fast ("Timestep too small; time = 3.02121e-06 ... trouble with node "trim0""). Pins driven straight by vdd-controlled sources whose gain was altered stopped at the first step after `resume` at fast ("trouble with node "xplate.ai""). Pins driven by `v = v(vdd) * v(level)`, with each level behind 1 kOhm and 1 nF starting at its bit, ran through.
3. The output's period mean needed 447 us at tt and 589 us at fast to come within half a trim unit after the trim, more than the first allowance of 4 periods. With 6 periods the run at fast stopped at a phase edge at 2.56963 ms ("trouble with node "xplate.ai""), the stop of the note "channel: transients stopped at a phase edge in the hall_bias bandgap". With 7 periods both corners ran through.

The full-scale gain at fast was 2.4 % below that of the two-transient bench, and 2.1 % below the coil path gain (236.66 V/T) that the trim matches.

## Cause
The ccia's inputs are coupled by capacitors, and its virtual grounds are held by pseudo-resistors whose level is set while settle is high. A code change after settle moves the plate's common mode with the Hall bias, and the coupling capacitors carry that step to the virtual grounds, where it stays for the pseudo-resistors' time constants of up to a second. Two short runs of the single-transient deck at fast with +2 mT held and code 64 changed to 107 showed this (a command bench in a copy of the project, `signoff sim signoff/coilsense.toml probe --corner fast`). The results at 1.0 ms are given in the following table.

| Code change | sw_p (V) | vgp and vgn (V) | Output (mV) |
|---|---|---|---|
| before the change, 0.6 ms | 0.563 | 1.8166 | |
| at 0.2 ms, settle high | 0.660 | 1.8166 | 477.12 |
| at 0.7 ms, after settle | 0.660 | 1.9036 | 460.46 |

At tt the code moved by 10, and the full-scale gain was 0.11 % below that of the two-transient bench.

## Fix
The two-transient bench is kept, since there the code is in place from the supply ramp and the ccia settles at it. A single transient would need settle raised again after the trim, a second reset from the bench's sequencer wrapper, and the ccia's settle and the fast mode would then take as long as the start of the second transient, so it would save little more than one supply ramp. The step bench's run time stays on the pending list.
