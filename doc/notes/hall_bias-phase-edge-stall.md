# hall_bias: channel transients stopped at phase edges and in the supply ramp

## Seen
The sign-off run of e9a4765 lost 3 of 14 transients with "timestep too small", named at the bandgap transistor XQ1 (npn13G2) or at the plate next to ihall (note "channel: transients stopped at a phase edge in the hall_bias bandgap"). A reduced testbench of bias, hall_bias, spin_switch, the bias and sense level shifters and the plate model, with the bias phase changed every 50 us at tt, showed each make-before-break bias edge pulling ihall from 1.0 V to 0.25 V and back within a few ns. With the committed block that edge moved pg by 8.0 mV and bg_a by 2.0 mV.

The channel deck of 749dfad was then run with changed versions of the block, rendered by a script in the same way as signoff renders it, with its own sequencer build and the coil_gm schematic, one ngspice each at reltol 1e-4. The results are listed in the table below (ideal stands for a 500 uA current source in place of the whole block).

| Hall bias | Corner | Result |
|---|---|---|
| npn13G2, cascode and pg decoupling | tt, sample 4 | ran through, 716 s of CPU, 34,763 points |
| same | ff, 3.6 V, -40 C | stopped at 0.519242 ms, a bias edge, in XQ1 |
| pnpMPA, cascode and pg decoupling | ff, 3.6 V, -40 C | stopped at 0.719633 ms, a demod edge, in XQ1 |
| ideal | ff, 3.6 V, -40 C | stopped at 0.719633 ms in xphase.xdrive.xsense1.net1 |
| pnpMPA, larger Cc | ff, 3.6 V, -40 C | stopped at 0.619633 ms, a demod edge, in XQ1 |
| same | slow, code 46 | stopped at 6.136 us in the supply ramp, in XQ1 |
| same | fast, code 103 | stopped at 3.031 us in the supply ramp, in XQ1 |
| same, with the ihall clamp | ff, 3.6 V, -40 C | stopped at 0.519633 ms, a demod edge, in xphase.xdrive.xsense1.net1 |
| same | slow, code 46 | stopped at 6.163 us in xphase.xdrive.xsense1.net1 |
| same | fast, code 103 | stopped at 3.031 us in XQ2 |
| ideal, cut at 12 us | slow, code 46 | stopped at 6.154 us in xphase.xdrive.xsense1.net1 |
| ideal, cut at 12 us | fast, code 103 | ran through the supply ramp |

In the last seven accepted points before the stop at 0.519242 ms every node of the bandgap, pg and the cascode was still to 1 uV, and the bias switch gates had not yet moved.

## Cause
The gate-drain charge of the DAC base device XMbase did carry each edge into pg, as suspected, but it was not what stopped the solver. ngspice accepts a bipolar transistor's Newton iteration only while its collector and base currents agree with their linear prediction to reltol, which at the junction is about reltol times VT (2.6 uV at reltol 1e-4), against reltol times the node voltage plus vntol (some 80 uV) for a node. When Newton fails anywhere in the channel, the bandgap transistor is therefore usually the element named. With a current source in place of the block the same demod edge at ff, 3.6 V, -40 C and the same point of the slow supply ramp still stopped, in the sense1 phase driver of the bench's sequencer model.

Three stops did belong to the block. The npn13G2 (VBIC) stopped at a bias edge at ff, -40 C that the pnp and the ideal source both passed. In the supply ramp at the fast corner with code 103, the start-up inverter switches near vdd = 1.1 V with only gate loads on its output kick, and Newton failed there with each pnp version tried, with or without the clamp and with the kick device removed (the step bench of e9a4765 stopped at fast with code 103 at the same 3.03 us, in xplate.ai). A capacitor on kick or on the inverter input let the run pass that point. Until vddl is up both bias switches are open, so the DAC charged ihall to vdd while the core ran and dumped it into the plate when a switch closed.

## Tried, not adopted
A first repair of the block made the changes listed below, with the ports unchanged. It is kept out of the design, because it added a stop on the slow channel run that the committed block passes (below), and the committed block stays in place.

| Change | Devices |
|---|---|
| one pmos cascode for the base device and every switched bit, gate biased from ibias 1.8 to 2.3 V below vdd | XMcas, XMcn, XMcd, XCcg |
| pg decoupled to vdd with 2.4 pF | XCpg |
| compensation from 2.0 pF to 4.7 pF, for the extra pole at pg | XCc |
| pnpMPA core, R1 and R2 tuned again | XQ1, XQ2, XR1, XR2a, XR2b |
| ihall clamped at the cascode's saturation limit while the bias switches are open | XMclamp |
| 0.6 pF on the start-up inverter output | XCkick |

The block's own figures before and after the change are given in the following table. Trim and start-up come from `signoff sim signoff/coilsense.toml trim startup --corner tt,slow,fast`. The current slope is from operating points at -40, 27 and 105 C into 2 kOhm at code 64, the peaking from .ac with a current injected at drive (bg_a peak over its value at 10 Hz), the output conductance from a DC sweep of the ihall voltage from 0.9 to 1.1 V, and the edge figures from the reduced testbench at tt.

| Figure | Committed block | Tried change |
|---|---|---|
| low_pct, tt / slow / fast | -25.531 / -25.521 / -25.536 % | -25.571 / -25.557 / -25.579 % |
| high_pct, tt / slow / fast | 25.141 / 25.130 / 25.148 % | 25.175 / 25.162 / 25.182 % |
| step_pct, worst | 0.3995 % | 0.4005 % (fast) |
| bias_us, worst of six | 10.318 us (slow, 105 C) | 13.528 us (slow, -40 C) |
| I_H at code 64, tt / slow / fast | 500.77 / 463.44 / 541.73 uA | 499.42 / 458.56 / 544.14 uA |
| I_H from -40 to 105 C, tt / slow / fast | -3.64 / -3.39 / -3.78 % | -3.33 / -3.26 / -3.36 % |
| closed-loop peaking, tt / slow / fast | 1.49 / 1.45 / 1.54 | 1.15 / 1.13 / 1.18 |
| ihall output conductance, tt, code 64 | 728 nA/V | 23 nA/V |
| pg / bg_a moved by a bias edge | 8.0 / 2.0 mV | 0.30 / 0.08 mV |

The comment of the committed core gave -2.5 % for the temperature slope. Measured the same way as the new core it is -3.6 %, and the tried core was tuned to stay close to that.

ihall does not change between the two spinning phases in the channel run. Averaged over each half period of the window (46 us each, 8 of each phase), the two phases differed by 0.6 pA at tt on sample 4 and by 0.4 pA at fast with code 103, because the bench's plate presents the same resistance between a and c as between b and d. A real plate whose bias terminal sits at another voltage in the other phase moves ihall by the output conductance above, 23 nA/V, or 0.05 ppm of I_H per mV.

With the tried change the channel deck of 749dfad ran through on sample 4 at tt (779 s of CPU, 35,165 points, offset -21.58 uT, ripple 0.85 uT) and at fast with code 103 (770 s, 33,820 points, offset -2.23 uT, ripple 1.07 uT). With the same seed, the offset of sample 4 was -2.70 uT with the npn version and 18.44 uT with the first pnp version, so the draw of the other blocks most likely moves with the devices of this block, and sample 4 here is not the draw of e9a4765. That was not checked further. At ff, 3.6 V, -40 C it stopped at 3.777 us in the supply ramp, named at XQ1, a point that the version without XCkick and the ideal source had both passed. At slow with code 46 it stopped at 6.106 us in xphase.xdrive.xsense1.net1, where the ideal source stopped too. These two stops are not solved. The first is the block's own. Every stop in the supply ramp fell while the level shifters and phase drivers were still settling into their reset state (at ff, -40 C both bias switches opened at 3.32 us and were still open at the stop at 3.777 us).

The channel bench of 0cf8423 with the tried block was also run through signoff with copies of signoff/coilsense.toml that include signoff/coilsense.limits.toml and differ only in reltol (`--samples 0`, three runs sharing the cores). The results are listed below.

| reltol | Corner | Result |
|---|---|---|
| 1e-4 | tt | ran through, 1,464 s of CPU, 35,470 points, offset -1.90 uT, ripple 0.64 uT, supply 2.108 mA |
| 1e-4 | slow | stopped at 0.769633 ms, a demod edge, in XQ1, after 1,359 s of CPU |
| 1e-3 | tt | stopped at 3.836 us in the supply ramp, in XQ1 (51 s, 226 points) |
| 1e-3 | slow | stopped at 2.996 us in the supply ramp, in XQ1 (23 s, 58 points) |

The stop at slow with reltol 1e-4 is a regression. The committed block and the ideal source both passed the same deck to 0.8 ms (the committed block in 846 s of CPU), and e9a4765 met the slow channel rows with the committed block. On that deck the version without XCkick stopped earlier, at 6.152 us of the supply ramp, and the npn13G2 version with the cascode and pg decoupling stopped at 0.669633 ms, a demod edge (both in XQ1), which points to the cascode and decoupling rather than to the pnp. It is not solved. With reltol 1e-3 no run got past the supply ramp, so no CPU time, offset or ripple can be set against reltol 1e-4. With the ideal source in place of the block the same tt deck at reltol 1e-3 stopped at 3.080 us at the node sense1, so that stop does not come from this block alone.

## Open
The stops that a current source in place of the block still met lie in the bench's phase drivers and the level shifters while they settle into their reset state in the supply ramp, and at demod edges. They are the next place to look, before the block is changed again. This was the first of the three recorded attempts at the rows that these stops leave without a value.

The second attempt changed the level shifters (notes "level_shifter: latches powered up against their input" and "level_shifter: long pmos in the delay lines stopped Newton at phase edges"), which removed the two known stops but added others once coil_gm's merged extraction was in the channel, and it was not kept. The sign-off run of commit 1225484 (coil_gm's merged extraction in the channel, the former level shifters) then stopped the channel at slow at 3.07074 us, named at XQ1, and the step transient at fast at 3.04699 us, named at the Hall plate node ai, both where the start-up inverter switches in the supply ramp. The 0.6 pF on kick (XCkick, 20u x 20u cap_cmim) is in the design since commit dcd181e, alone of the first attempt's changes. `signoff sim signoff/coilsense.toml startup trim --corner tt,slow,fast` on that tree gave bias_startup 10.121 us at worst (slow, -40 C, against 10.32 us before) and trim_low, trim_high and trim_step unchanged to the printed digits. No transient of the sign-off run of dcd181e stopped in the supply ramp.

The third attempt changed the sequencer model's phase bridges and the integration method of the spinning transients, with the block unchanged, and is recorded in the note "channel: transients stopped at a phase edge in the hall_bias bandgap". It did not remove the stops either.

The stops were removed in the bench, not in this block (note "channel: transients stopped at a phase edge in the hall_bias bandgap", sections Cause and Fix). They started at a kit buffer's first switching step at a phase edge, and the bandgap transistor was only the first element in ngspice's order to fail the test. The block keeps its npn13G2 core, its uncascoded DAC and XCkick.
