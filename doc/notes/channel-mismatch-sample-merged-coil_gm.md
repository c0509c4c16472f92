# channel: mismatch sample stopped with the merged coil_gm

## Seen

With coil_gm simulated from its merged extraction (note "Coil transconductor: its extraction in the channel benches"), `signoff sim signoff/coilsense.toml channel --corner tt -j 1` ran the nominal transient and four of the five mismatch samples through, but sample 1 stopped with "timestep too small" at 0.969633 ms, a phase edge, with "trouble with node sense1", after 21,293 time points. The offset_mismatch and ripple_mismatch rows were therefore not measured. In the sign-off run of 880b14b, on the schematic, all five samples had run through.

The runs are listed in the following table.

| Run | Offset | Ripple | CPU, time points |
|---|---|---|---|
| nominal | -1.88 uT | 0.36 uT | 943 s, 35,549 |
| sample 1 | stopped at 0.969633 ms | | 21,293 points |
| sample 2 | 0.82 uT | 12.14 uT | 797 s, 35,350 |
| sample 3 | -4.36 uT | 1.44 uT | 776 s, 35,723 |
| sample 4 | -2.87 uT | 5.45 uT | 901 s, 35,188 |
| sample 5 | -27.28 uT | 23.88 uT | 746 s, 35,127 |

A copy of the sample 1 deck with coil_gm's schematic and the former 90 fF on V_OH in their place ran through (895 s, 35,248 time points, offset -4.98 uT, ripple 0.71 uT, read by `benches/post/channel.py`).

## Cause

This is the stop of the note "channel: transients stopped at a phase edge in the hall_bias bandgap", which moves with any change of the netlist or the run and was met in the sense1 phase driver with the hall_bias replaced as well. The merged netlist also lists coil_gm's devices in another order than the schematic, so in the same sample ngspice's mismatch draws fall on other devices of coil_gm, besides the change of the time steps.

## Fix

No change aimed at this sample. In the sign-off run of commit dcd181e, with the level shifters' power-up caps and the hall_bias kick load, sample 1 ran through (767 s, 35,313 time points), while the channel at tt stopped at another phase edge (note "channel: transients stopped at a phase edge in the hall_bias bandgap"). Its record held two time points 1e-16 s apart that ngspice printed as one time, which the channel post refused as time not rising. The post now keeps the later of two equal times and still fails on time that falls (tests in tests/test_measure.py), and read again that way the record gave an offset of -20.08 uT and a ripple of 23.10 uT.
