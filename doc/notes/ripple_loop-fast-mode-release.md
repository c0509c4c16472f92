# ripple_loop: ripple after the fast mode with a field present

## Seen
`make ripple-field` (the channel leaving reset with 5 mT present, tt, schematic) gave 189.85 uT of ripple in the window from 0.82 ms, against the specification's 100 uT for ripple. Read period by period, the ripple fell to 52.5 uT by the last period of the fast mode, jumped to 415 uT in the first period after fast fell (420 mV at the inverting stage) and then decayed slowly, to 85 uT in the eighth period. Without a field the same bench gave 1.09 uT at tt.

With fast falling at cycle 68 (below), the same target on commit b5d2eb1 (`signoff sim signoff/coilsense.toml channel --corner tt --at field_mt=5`, the hall_bias then in the tree being a working copy under repair) gave 128.20 uT over the window: 38.8 uT in the last period of the fast mode, 196.59 uT in the first period of the window and 81.40 uT in the last. The jump when fast falls halved, but the decay after it kept the same time constant of about 0.8 ms.

On commit 3e7a94c, with the drawn coil_gm, the same run (`signoff sim signoff/coilsense.toml channel --corner tt --at field_mt=5 --samples 0`, 1251 s of CPU) gave 128.3 uT over the window, 196.78 uT in its first period and 81.44 uT in its last. The ccia's differential mean was 30.8 mV in the window's first period and 14.4 mV in its eighth.

## Cause
A steady field is not cancelled at the integrator's input, since V_OH carries the field only above the servo corner. The inverting stage's 0.97 V of Hall signal reaches the integrator as a square wave at f_spin, so the integrator output carries a triangle whose turning points lie at the phase edges, four times larger in the fast mode. fast fell one clock after a phase edge, at a turning point, so the slow-mode triangle started from the fast triangle's peak. Its mean was then offset by about three quarters of the fast amplitude, and the output chopper turned that step into ripple.

The slow decay has a second cause. The ccia's reset switches open when settle falls, at one instant of a spinning phase, so the ccia output keeps the Hall swing of that phase as a DC level: half the 93 mV swing, 41 mV at 0.52 ms. That level decays with the stage's own R Cf of about 1 ms (29 mV at 0.82 ms, 12 mV at 1.57 ms, a time constant of 0.84 ms), and the demodulator turns it into ripple at f_spin of 20 times that size at the inverting stage. The ripple loop follows the decaying ripple with an error of about its own time constant (160 us in the slow mode) over that of the decay, which is the 75 to 160 mV seen at the inverting stage over the window. In the fast mode the error is four times smaller, so the step when fast falls remains.

## Fix
fast now falls at cycle 68 of the last half period, where the triangle crosses its mean (rtl/sequencer.sv).

While fast is high, the ccia's DC path now has about nine times its normal conductance. A second pseudo-resistor pair on each side (0.5u/2.5u) gets vpr on its gates through a pmos switch while fast is high and sits off at vdd otherwise, so R Cf falls to about 0.12 ms for the fast mode and returns to 1.1 ms when fast falls. vpr, vcm and the stage in the slow mode are as before (note "ccia DC path with settle low", section 5). A first cut that lowered vpr with an extra replica current loaded vcm and made the ripple worse (note "ccia: extra replica current in the fast mode").

The runs below are `signoff sim signoff/coilsense.toml channel --corner tt --at field_mt=5 --samples 0`, on commit 3e7a94c and with the fast-mode pairs. The ccia's differential mean and the inverting stage's amplitude at f_spin are read from the runs' waveforms.

| Run | Ripple in the window | First period | Last period | ccia mean, first period | CPU |
|---|---|---|---|---|---|
| 3e7a94c | 128.3 uT | 196.78 uT | 81.44 uT | 30.8 mV | 1251 s |
| fast-mode pairs | 56.74 uT | 212.78 uT | 2.61 uT | -0.25 mV | 1621 s |

On commit 880b14b, where the channel benches simulate coil_gm's schematic again, `make ripple-field` (the same command) gave 56.74 uT over the window, 212.79 uT in its first period and 2.58 uT in its last, in 1,032 s of CPU and 35,956 time points.

With 5 mT present the window now meets the specification's 100 uT. The ccia's mean was 3.0 mV over the period before the window and stays within 0.25 mV through it. What is left is the step when fast falls: 200 mV at the inverting stage in the window's first period, which decays with the slow loop's own time constant of about 0.17 ms (111, 62, 34 and 18 mV in the periods after). It no longer comes from the ccia, and the first period alone still exceeds 100 uT.

Without a field, the same bench with the first cut of the fast-mode pairs (their own middle nodes and an nmos switch, note "ccia: operating point with the fast-mode pairs"; `signoff sim signoff/coilsense.toml channel --corner tt --samples 0`, 1336 s of CPU) gave an offset of -1.89 uT and 0.35 uT of ripple, against 1.09 uT of ripple before. The same run with the final cell did not finish within signoff's 30 minutes on a loaded machine and gave no value, so the no-field figures of the final cell are still to be taken.

On a clone of commit 8a80cb8, with the phases driven through 1 kOhm and the 1 fF node floor, the same command gave 56.65 uT over the window, 212.95 uT in its first period and 2.43 uT in its last (552 s of CPU and 49,331 time points), and 42.38 to 81.97 uT on the five mismatch samples that the target also runs.
