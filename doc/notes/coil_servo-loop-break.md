# Coil servo: where its loop gain is taken

## 1. What was seen

Tian's double injection at the wire between V_OH (coil_gm output and C_AC) and the servo's pins returned a loop gain of about 1e-8 at every frequency. A first common-mode loop gain taken there had the wrong sign at 10 Hz.

## 2. Cause

Every servo path senses and drives V_OH at the same pins, so at that wire the servo is a one-port. The current injection then returns exactly the inverse of the voltage injection, and the double-injection formula gives zero. The wrong sign came from the testbench: tying hall_* and the Rs' loads to the weak vcm reference let the injected common mode reach vcm through R_L, and vcm is the common-mode loop's reference.

## 3. Fix

stab_servo takes the voltage injection alone at that wire, which for two one-ports is exactly the servo's admittance over the plant's, and writes it as loop.txt (differential) and loop_cm.txt (common mode). The differential loop gain is -180 degrees at DC because the plant (C_AC) and the servo's integral term are both integrators. hall_* and the Rs' loads go to a low-impedance mid-supply source, as the inverting_stage outputs and the ripple integrator's virtual ground are.
