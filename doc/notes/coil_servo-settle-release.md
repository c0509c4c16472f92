# Coil servo: V_OH moves after settle is released

## 1. What was seen

In a transient of the coil path at tt (settle high for 400 us, then low), the differential V_OH was 2 mV at the end of settle but 266 mV 2.6 ms later with the first servo. A faster settle loop made it worse (468 mV).

## 2. Cause

The fast-settle loop took its proportional action from 230 kOhm resistors between each V_OH and the buffered midpoint. The loop settles where the integrator input is nulled, which leaves V_OH offset by the integrator's own offset (1.6 mV systematic) divided by the tap ratio, so the resistors carried about 8 nA each. When settle fell they were switched out, and that current had to be taken up by the 9 nS proportional path of normal operation.

## 3. Fix and what remains

During settle the proportional action now runs through the integrator, with 1 MOhm in series with Cx and 60 kOhm in parallel with the input element, so no switch remains on V_OH. The differential V_OH is now 2.1 mV at release, 2.8 mV 1.6 ms later, 5.6 mV at 3 ms and 16 mV at 5 ms, but it keeps growing, to 62 mV at 10 ms and 276 mV at 29 ms (tt, no mismatch). A step of about 1 nA of differential current appears at release and is only taken up on the integral time constant of some 25 ms. Its source has not been found. This is unmet: the servo must hold V_OH within a few tens of mV indefinitely, and the channel benches of 2 to 3 ms do not show it.
