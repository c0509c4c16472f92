# ccia DC path with settle low

## 0 Status

The cell described below is circuits/ccia.spice. At first it was not adopted: in the whole channel the held benches' settle run could not start with it at slow, -40 C, where the first cut started. The short pseudo-transient with settle high stopped with "timestep too small" at the Hall plate, with 10 ns steps and with a 50 us supply ramp, and a try with 1 ns steps was stopped unfinished after 7 minutes; later the 2 ns retry failed as well. The held benches now start the settle run from the supplies ramped from zero (note "channel: held operating point with settle low"), and with that start the cell's held state at slow, -40 C came to 0.08 mV between virtual ground and output, with the operating point found by Newton and the bandwidth at 7.14 MHz (`signoff sim` of the bandwidth bench at that corner). At tt, 105 C it came to 0.17 mV, where the first cut had 21.9 mV. The figures of the `signoff sim` runs of the held benches at every corner and temperature are in the README.

## 1 Design

With settle low, each virtual ground is held to its output by two subthreshold pmos in series, 0.5u/17u, with their gates at vpr. Their wells sit at the output, so the junctions on the virtual ground and on the middle node carry no bias. A diode-connected replica (60u/0.5u, well at its source) takes 60 nA from vcm and sets vpr, so the pair's conductance follows that bias current. The outputs sit 24 to 31 mV above vcm, which about doubles the pair's current density over the replica's, and the length was chosen with that included.

At tt and 27 C the pair comes to about 4.5 GOhm, so R Cf is 1.07 ms with the 240 fF Cf. Run alone with its replica, the pair saturates at 6.6 to 9.9 pA at 105 C once the virtual ground is 0.4 V below the output. That is some 250 times the leakage left on the node.

The reset switches keep their sizes, but each is drawn as two fingers with the virtual ground on the shared middle diffusion, and the pmos switch sits in the output's well. Of the junctions on the virtual ground, only the nmos switch's drain is biased, and it draws 0.025 pA at fast, 105 C (section 3).

The diode clamps across the pair are removed. At 105 C their conductance at zero bias exceeded the pair's, and with the pair's own saturation current so far above the leakage they have no DC role left.

## 2 Results

The DC state comes from the standalone settle deck of section 4, a scratch deck that is not committed, on the fixture of stab_ccia (bias, Hall stand-in, spin_switch held in phase 1, 50 kOhm loads to vdd/2) with settle low.

| Corner | Temp | vgp - out_p | vgn - out_n | out_p - out_n | High-pass corner |
|---|---|---|---|---|---|
| tt | -40 C | 0.41 mV | 0.25 mV | -0.16 mV | 106 Hz |
| tt | 27 C | 0.16 mV | 0.21 mV | 0.05 mV | 149 Hz |
| tt | 105 C | 0.04 mV | 0.15 mV | 0.11 mV | 215 Hz |
| slow | -40 C | 0.29 mV | 0.22 mV | -0.06 mV | 118 Hz |
| slow | 105 C | 0.12 mV | 0.13 mV | 0.01 mV | 214 Hz |
| fast | -40 C | 0.15 mV | 0.21 mV | 0.07 mV | 95 Hz |
| fast | 105 C | 0.17 mV | 0.17 mV | 0.00 mV | 223 Hz |

All of these are at the solver's resolution. Repeating the tt, 27 C polish from starting points 2 mV apart, or with abstol at 1e-14, moved them by up to 0.1 mV. The limit is 30 mV.

With an extra 0.25 pA into vgp alone (same deck, tt, 27 C), vgp rose 1.19 mV above out_p and the differential output moved by -1.24 mV. The 5 mV budget of the output therefore now covers about 1 pA of leakage difference between the two sides.

The high-pass corners come from an .ac of the stage from in_p/in_n to out_p/out_n, run from the same polished operating points. The 149 Hz at tt gives R Cf = 1.07 ms, and a 10 kHz square wave sags by 4.6 % over each 50 us half period. Over the corners the sag runs from 2.9 % (fast, -40 C) to 6.8 % (fast, 105 C). Estimated from its conductance, the pair's thermal noise adds about 1.8 nV/rtHz at 10 kHz referred to the input, against the stage's 17.4 nV/rtHz. This was not simulated.

The stability runs (`signoff sim signoff/coilsense.toml stab_ccia`) gave these least margins, each the lower of settle low and settle high.

| Corner | Differential | Common mode |
|---|---|---|
| tt | 61.76 deg at 105 C | 55.75 deg at -40 C |
| slow | 61.52 deg at 105 C | 57.90 deg at -40 C |
| fast | 61.40 deg at 105 C | 53.37 deg at -40 C |

The least margin is 53.37 degrees, in the common-mode loop with settle high at fast, -40 C. The previous cell gives 53.88 there on the same bench.

## 3 Previous cell

The previous cell had a 0.5u/20u pair with its wells at vdd, 1u/1u diode clamps across it, and single-finger reset switches with the pmos well at vdd. On the standalone settle deck at fast, 105 C its virtual grounds settled 17.6 mV above the outputs, in line with the 17.4 mV seen on the whole channel.

Each device was then run alone with the virtual ground and the output both at vdd/2. At fast, 105 C the current into the virtual ground was as follows.

| Device | Previous cell | New cell |
|---|---|---|
| pmos reset switch (8u/0.45u) | 10.3 pA in | none |
| pseudo-resistor, drain on the virtual ground | 0.51 pA in | none |
| nmos reset switch (4u/0.45u) | 0.052 pA out | 0.025 pA out |

The pmos switch's drain sat 1.8 V below its well, and that junction carried nearly all of the 10.8 pA. The pair and replica alone, with both ends at vcm, measured 46 GOhm at fast, 105 C. With the clamps across it the same measurement gave 1.9 GOhm, so at the hot corner the clamps set the DC level, through a conductance that follows no bias current. With 10.8 pA that roughly accounts for the 17 mV.

## 4 Simulation method

The standalone settle deck runs a 0.3 s transient with a 5 ms maximum step, settle high for the first 1 ms and low after. A second ngspice run seeds every node with .nodeset at the transient's last point and polishes with `op`, settle low. A result counts only when that `op` converged by Newton without gmin or source stepping and without "Transient op started", and a zero-volt meter in series with a 1 pF capacitor on vgp reads exactly zero. All of the results above passed this check.

The deck needs four things that are easy to miss.

1. ngspice 45 uses the DC value of a source for the transient's own operating point as well, so a source written `dc 0 pwl(...)` starts the transient from the hard settle-low point. The settle deck holds settle high in its DC value instead.
2. A plain `op` after `tran` in the same run did not converge from the transient's end and fell back to the pseudo-transient (tt, 27 C and fast, 105 C). Hence the second run with nodesets.
3. After an operating point that needed gmin stepping, ngspice keeps the diagonal gmin of 1e-12 S on every node through the following transient. A 1e15 Ohm test resistor on vgp then read 1.6 pA, and vgp drifted down by about 0.5 V/s. The deck sets gmin to 1e-15, which brings that current to a few fA. Any settle transient that starts from a stepped operating point carries the same error.
4. At fast, -40 C Newton from the nodesets needed more than 1000 iterations, so the polish sets itl1 to 10000.

stab_ccia had the same difficulty at slow. Its seeds for the tail and the common-mode tail were fixed voltages, 0.19 V and 0.24 V off at slow, -40 C, and with them ngspice fell back to the pseudo-transient in both settle states at slow, -40 C and with settle low at slow, 105 C. The earlier slow margins were therefore taken about points that were not operating points. Those two seeds now follow vdd/2, the vpr seed moves to the new replica's level, and itl1 is 1000. Every stab_ccia run of section 2 converged by Newton. With the corrected tail seeds the previous cell gives 60.61 and 59.03 degrees at slow, -40 C with settle high, close to the 60.17 and 58.23 reported before.

## 5 Fast mode

After reset the ccia output keeps a DC level from the instant at which settle falls, which would otherwise decay with the R Cf of 1.1 ms (note "ripple_loop: ripple after the fast mode with a field present"). While fast is high, a second pair on each side, 0.5u/2.5u in series with the same well and middle node as the pair beside it, raises the conductance about nine times. Its gates (vpf) are joined to vpr by a pmos switch in its own well, gated by fast_b, and pulled to vdd by a pmos gated by fast otherwise. vpr keeps its replica current, so vcm is not loaded, and the step of vpf when fast falls reaches the virtual grounds as common mode only.

The ports of the stage are listed below.

| Port | Use |
|---|---|
| rst, rst_b | reset switches, closed while settle is high |
| fast, fast_b | fast-mode pairs, on while fast is high |

In a standalone op at tt, 27 C (the pairs and replica alone, ends 25 mV above vcm) the pair came to 4.44 GOhm, and with the fast-mode pair beside it and its gates at vpr to 0.48 GOhm. In the channel with 5 mT present the ccia output decayed over a half period of the fast mode with a time constant of about 0.11 ms, read from the waveforms of the ripple-field run in the note above.

With fast low the fast-mode devices are off with their gates at vdd, and the stage is the cell of sections 1 and 2. The stab_ccia runs (`signoff sim signoff/coilsense.toml stab_ccia --corner tt,slow,fast`, fast tied low) gave these margins, all 48 analyses with their operating point by Newton.

| Corner | Temp | Differential, settle low | Differential, settle high | Common mode, settle low | Common mode, settle high |
|---|---|---|---|---|---|
| tt | -40 C | 92.61 deg | 62.01 deg | 66.92 deg | 55.74 deg |
| tt | 105 C | 92.72 deg | 61.72 deg | 64.98 deg | 56.41 deg |
| slow | -40 C | 92.52 deg | 61.52 deg | 69.16 deg | 57.89 deg |
| slow | 105 C | 92.62 deg | 61.49 deg | 67.20 deg | 58.65 deg |
| fast | -40 C | 92.69 deg | 61.99 deg | 64.02 deg | 53.35 deg |
| fast | 105 C | 92.87 deg | 61.35 deg | 62.20 deg | 54.10 deg |

The least margins, 61.35 degrees differential and 53.35 degrees in common mode, are within 0.05 degrees of those of section 2. The loops with fast high were not run on this bench.

The held bench at slow, -40 C (`signoff sim signoff/coilsense.toml held --corner slow --at temp=-40`) gave no value with the fast-mode pairs: its settle run stopped at 6.166 us of the 10 us ramp in the hall_bias npn13G2 after 977 s of CPU, both pseudo-transients failed at their first point, and the 3 us ramp had not finished when the bench reached its 45 minutes. The held DC state was therefore read on the stab_ccia fixture instead, from a plain `op` of copies of its runs with settle low and fast low (scratch decks, not committed), without and with the fast-mode devices. Every `op` converged by Newton.

| Corner | Temp | Cell | vgp - out_p | vgn - out_n | out_p - out_n |
|---|---|---|---|---|---|
| slow | -40 C | without | 0.29 mV | 0.26 mV | -0.03 mV |
| slow | -40 C | with | 0.20 mV | 0.17 mV | -0.03 mV |
| fast | 105 C | without | 0.16 mV | 0.14 mV | -0.03 mV |
| fast | 105 C | with | 0.09 mV | 0.12 mV | 0.03 mV |

These are within the solver's resolution of section 2, against limits of 30 mV and 5 mV. They do not replace the held bench, which settles the whole channel first.
