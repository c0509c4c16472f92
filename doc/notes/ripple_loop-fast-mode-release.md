# ripple_loop: ripple after the fast mode with a field present

## Seen
`make ripple-field` (the channel leaving reset with 5 mT present, tt, schematic) gave 189.85 uT of ripple in the window from 0.82 ms, against the specification's 100 uT for ripple. Read period by period, the ripple fell to 52.5 uT by the last period of the fast mode, jumped to 415 uT in the first period after fast fell (420 mV at the inverting stage) and then decayed slowly, to 85 uT in the eighth period. Without a field the same bench gave 1.09 uT at tt.

## Cause
A steady field is not cancelled at the integrator's input, since V_OH carries the field only above the servo corner. The inverting stage's 0.97 V of Hall signal reaches the integrator as a square wave at f_spin, so the integrator output carries a triangle whose turning points lie at the phase edges, four times larger in the fast mode. fast falls one clock after a phase edge, at a turning point, so the slow-mode triangle starts from the fast triangle's peak. Its mean is then offset by about three quarters of the fast amplitude, and the output chopper turns that step into ripple, which the slow loop removes with its own time constant.

## Fix
Not made yet. fast should fall in the middle of a half period, where the triangle crosses its mean, which is a change to the sequencer (and to the window of the channel and step benches). Until then the case stands on the pending list with this figure.
