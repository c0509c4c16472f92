# ripple_loop: ripple after the fast mode with a field present

## Seen
`make ripple-field` (the channel leaving reset with 5 mT present, tt, schematic) gave 189.85 uT of ripple in the window from 0.82 ms, against the specification's 100 uT for ripple. Read period by period, the ripple fell to 52.5 uT by the last period of the fast mode, jumped to 415 uT in the first period after fast fell (420 mV at the inverting stage) and then decayed slowly, to 85 uT in the eighth period. Without a field the same bench gave 1.09 uT at tt.

With fast falling at cycle 68 (below), the same target on commit b5d2eb1 (`signoff sim signoff/coilsense.toml channel --corner tt --at field_mt=5`, the hall_bias then in the tree being a working copy under repair) gave 128.20 uT over the window: 38.8 uT in the last period of the fast mode, 196.59 uT in the first period of the window and 81.40 uT in the last. The jump when fast falls halved, but the decay after it kept the same time constant of about 0.8 ms.

## Cause
A steady field is not cancelled at the integrator's input, since V_OH carries the field only above the servo corner. The inverting stage's 0.97 V of Hall signal reaches the integrator as a square wave at f_spin, so the integrator output carries a triangle whose turning points lie at the phase edges, four times larger in the fast mode. fast fell one clock after a phase edge, at a turning point, so the slow-mode triangle started from the fast triangle's peak. Its mean was then offset by about three quarters of the fast amplitude, and the output chopper turned that step into ripple.

The slow decay has a second cause. The ccia's reset switches open when settle falls, at one instant of a spinning phase, so the ccia output keeps the Hall swing of that phase as a DC level: half the 93 mV swing, 41 mV at 0.52 ms. That level decays with the stage's own R Cf of about 1 ms (29 mV at 0.82 ms, 12 mV at 1.57 ms, a time constant of 0.84 ms), and the demodulator turns it into ripple at f_spin of 20 times that size at the inverting stage. The ripple loop follows the decaying ripple with an error of about its own time constant (160 us in the slow mode) over that of the decay, which is the 75 to 160 mV seen at the inverting stage over the window. In the fast mode the error is four times smaller, so the step when fast falls remains.

## Fix
fast now falls at cycle 68 of the last half period, where the triangle crosses its mean (rtl/sequencer.sv). The ccia's DC level left by the field is not removed yet. The proposed fix gives the ccia's DC path a conductance about ten times higher while fast is high, so that the level has decayed before the slow mode starts, and checks the stage's sag and the held DC state again. Until then the case stands on the pending list with the figure above.
