# Coil servo: integrator feed-through set a 1.3 kHz corner

## 1. What was seen

The first servo showed a high-pass corner of V_OH near 1.3 kHz instead of about 20 Hz. A probe in series with the servo's V_OH pins read a flat, real admittance of 0.44 uS.

## 2. Cause

The integrator is an op-amp with the pseudo-resistor at its inverting input and Cx in feedback, referenced to tap_n. Such an integrator's output carries its non-inverting input as well as the integral, so w followed tap_n at every frequency. The transconductor after it compared w with vcm, which turned that feed-through into a proportional path of 0.6 uS times the tap ratio.

## 3. Fix

The transconductor now compares w with tap_n, the integrator's own reference, so the feed-through cancels and only the integral reaches V_OH. The servo admittance at 10 Hz is then 8.9 nS, its designed proportional value.
