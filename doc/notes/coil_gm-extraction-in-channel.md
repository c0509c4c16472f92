# Coil transconductor: its extraction in the channel benches

## Seen

With Magic's flat extraction of coil_gm in place of its schematic, the channel bench at tt with 5 mT took 1,251 s of CPU against 758 s, and a held settle run at tt, -40 C had used 35 minutes of CPU without finishing, against 478 s. The channel benches therefore simulated the schematic, with coil_gm's V_OH wiring estimated at 50 fF a side in the channel netlist.

## Cause

Magic writes every drawn unit as its own device and every resistor segment as its own resistor. `signoff extract signoff/coil_gm.toml coil_gm` gives 266 MOS units, 22 of them shorted dummies, for the schematic's 29 transistors, and 108 rppd segments for its 13 resistors. Each segment carries its body as a net of its own, which holds only capacitors and is tied to ground through 1e15 Ohm, and each rppd adds a thermal node of the kit's model. The 1,124 capacitors join 236 nets where the schematic has 33, and every time point evaluates nine times as many transistor models.

## Fix

`layout/coil_gm_merge.py` (`make merged`) writes `build/merged/coil_gm.spice` from Magic's netlist, and `signoff/coilsense.toml` gives it to coil_gm as its `extracted` netlist. It follows these rules:

- Units with the same model, length, gate, bulk and pair of drain and source nets become one device. Widths and fingers add, and junction areas and perimeters add on the net where each unit has them, so flipped units keep theirs. Units with all four terminals on one net are dropped, as LVS drops them.
- A chain of segments of equal model, width and bulk becomes one resistor of the summed length, through every inner node that touches nothing else.
- A body net is given to the chain whose segment it couples to at both ends. Where several segments qualify, the choices left single are settled first, and what remains must lie in one chain. A check against the device records of Magic's .ext file put all 108 bodies on the same chains.
- Each capacitor moves onto the nets that remain. An inner node or a body splits its share between the chain's ends by its position along the chain.
- A device, parameter, resistor or net that fits none of these stops the script with an error.

The merged netlist has 29 transistors, 13 resistors and 297 capacitors, and its total of 4,476.6 fF equals Magic's. Of that, 206.9 fF lands between a net and itself, mostly the half of a body's capacitance to vss that moves to the vss end of its own resistor. It carries no charge and is written anyway, so that the total stays the extraction's. V_OH carries 24.1 fF (voh_p) and 26.7 fF (voh_n) of coil_gm's own wiring, as in Magic's netlist, so the channel's estimate on V_OH fell from 90 fF to the 40 fF of the runs to the servo and the combiner. signoff accepted the netlist, and netgen matched it to the schematic uniquely in every run below.

Two approximations remain. The joined resistor has the contact heads of two segment ends only, so the merged R_B is 0.5 % and R_deg 0.6 % below the drawn strings, as in the schematic (ngspice operating point of the kit's rppd at res_typ, 27 C). The 200 fF of body capacitance of each 1 MOhm input string also lands on its two ends instead of along it. With the strings kept as eight sections each, the transconductor bench gave 7.144 and 6.883 MHz, so the single resistor accounts for the 1 % by which the merged netlist reads low there.

## Results

The transconductor bench of coil_gm compares the netlists directly. The figures come from `signoff sim signoff/coil_gm.toml transconductor --corner tt -j 1`, with `--schematic` for the schematic, and for the merged netlist from the same bench with `extracted = "build/merged/coil_gm.spice"` in a copy of that configuration. Every operating point was found by Newton.

| Netlist | -3 dB at -40 C | -3 dB at 105 C | CPU, both runs |
|---|---|---|---|
| schematic | 7.726 MHz | 7.481 MHz | 26 s |
| Magic's, flat | 7.117 MHz | 6.860 MHz | 109 s |
| merged | 7.049 MHz | 6.800 MHz | 39 s |

The benches of signoff/coilsense.toml gave the following at tt with `signoff sim signoff/coilsense.toml BENCH --corner tt -j 1`, on a machine shared with other runs. The schematic column comes from the same command on an unchanged copy of the tree (held) or with `--schematic` (servo and stability benches), and for the channel and step benches from the sign-off run of 880b14b.

| Bench | Merged extraction | Schematic |
|---|---|---|
| channel: CPU, time points | 943 s, 35,549 | 1,172 s, 35,614 |
| channel: offset, ripple, supply | -1.88 uT, 0.36 uT, 2.0976 mA | -1.87 uT, 0.37 uT, 2.098 mA |
| step: gain, settle, trim code | 197.06 V/T, 0.139 us, 74 | 197.02 V/T, 0.138 us |
| step: user CPU of the whole command | 26.6 min | about 37 min |
| held -40 C: f3db, noise | 6.980 MHz, 27.26 uT | 7.620 MHz, 27.28 uT |
| held 105 C: f3db, noise | 6.815 MHz, 44.36 uT | 7.481 MHz, 43.91 uT |
| held: CPU of the settle runs, -40 C and 105 C | 675 s, 234 s | 507 s, 198 s |
| held: user CPU of the whole command | 18.1 min | 20.6 min |
| servo: high-pass corner at 105 C | 16.637 Hz | 16.638 Hz |
| stab_servo: margin at -40 C, 105 C | 75.41, 79.45 deg | 75.41, 79.46 deg |
| stab_combiner: margin at -40 C, 105 C | 90.47, 89.02 deg | 90.47, 89.02 deg |

The channel figures are those that `benches/post/channel.py` printed for the run's nominal transient. The servo bench reached both operating points by source stepping, as on the schematic, and stab_servo and stab_combiner reached theirs by Newton. The held operating point was reached by Newton at -40 C, and at 105 C by dynamic gmin stepping ending in Newton at the circuit's gmin, where the schematic needed gshunt and source stepping.

The held bandwidth falls by 8 to 9 % against the schematic, which is coil_gm's own loss on extraction. The mismatch samples of the channel bench are covered in the note "channel: mismatch sample stopped with the merged coil_gm".
