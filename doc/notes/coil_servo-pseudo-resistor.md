# Coil servo: integrator input element

## 1. What was seen

With a Harrison pseudo-resistor (two diode-connected pmos) as the integrator's input, a 30 ms transient at tt let the differential V_OH run away after settle was released, to 0.8 V and beyond. The element measured 28 TOhm at 27 C, 150 GOhm at 105 C, and gave numerically erratic currents at -40 C. With all wells tied to tap_p it also blocked one polarity entirely. The servo's admittance at 0.01 Hz showed an integral term of the wrong sign at -40 C.

## 2. Cause

At tens of TOhm the integrator is governed by pA and fA currents on its summing node (switch junctions, the simulator's gmin) rather than by the error at its input, and the diode-connected element's conductance is not controlled by anything in the design.

## 3. Fix

The input element is four long pmos (0.3/10 um) in series with their wells at the buffered midpoint and their gates from a pmos replica 2700 times wider carrying 2.2 nA, so the conductance follows a bias current (about 40 GOhm, integral term 3e-7 S/s at tt). The settle switch on the summing node is a single pmos with its well at tap_p, so no junction on that node is biased. The loop's phase margin is 64 to 81 degrees over tt, slow and fast at -40 C and 105 C (stab_servo).
