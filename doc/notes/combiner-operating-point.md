# Combiner: operating point at -40 C

## 1. What was seen

At -40 C (tt and ss) ngspice could not find the combiner's operating point by gmin or source stepping and fell back to its transient operating point. That point left the gates of the output nmos devices about 0.27 V above their bias diode, and the supply current read 4.7 to 5.1 mA instead of 0.75 mA. A transient from a supply ramp settled correctly at 0.72 mA, so the circuit itself was sound.

## 2. Cause

Each output nmos gate is a high-impedance node, biased through a large rhigh resistor and driven through the class-AB coupling capacitor. With the cap_cmim top plate on the first-stage side, the kit model's series resistor put the capacitor's internal node on the gate side, and Newton iterations did not converge there. With ideal capacitors, or with the capacitor turned over, they did.

## 3. Fix

The coupling capacitor's top plate (PLUS) is placed on the gate node. The bias resistor is 100 kOhm with 6 pF, so the gate settles within about 1 us when another block (the coil servo with settle low) forces ngspice into its transient operating point. Below about 260 kHz the output nmos is then a plain current source, which leaves the 250 uA quiescent current ample for the load and the C0 current.
