* ==============================================================================
* hall_plate.spice    bench model of the four-arm Hall plate
* ==============================================================================

* field in mT; S_I I_H = 100 mV/T at 0.5 mA, so S_I = 200 V/(A T)
.subckt hall_plate a b c d field sens=1

* ------------------------------------------------------------------------------
* Arms
* ------------------------------------------------------------------------------

* a-b is 0.4 % low: 1 mV of offset at 0.5 mA, worth 10 mT
Rab   ai  bi  1992
Rbc   bi  ci  2000
Rcd   ci  di  2000
Rda   di  ai  2000

* ------------------------------------------------------------------------------
* Terminals and Hall voltages
* ------------------------------------------------------------------------------

Va    a   a1  0
Vb    b   b1  0
Vc    c   c1  0
Vd    d   d1  0

* current a to c gives V(b) - V(d) = S_I I B, current b to d gives V(c) - V(a)
Bb    b1  bi  V = 0.05 * {sens} * v(field) * (i(Va) - i(Vc))
Bd    d1  di  V = -0.05 * {sens} * v(field) * (i(Va) - i(Vc))
Bc    c1  ci  V = 0.05 * {sens} * v(field) * (i(Vb) - i(Vd))
Ba    a1  ai  V = -0.05 * {sens} * v(field) * (i(Vb) - i(Vd))

* pad and wiring
Cpa   a   0   0.5p
Cpb   b   0   0.5p
Cpc   c   0   0.5p
Cpd   d   0   0.5p

.ends hall_plate
