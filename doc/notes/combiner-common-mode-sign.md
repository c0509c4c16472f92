# Combiner: common-mode loop of the wrong sign

## 1. What was seen

The first cut of the combiner used a pmos input pair on a plain pmos tail, with the CMFB acting on the nmos first-stage loads. Its operating point was correct at tt, but the common-mode loop gain taken by Tian's method at the CMFB input was negative real at 1 kHz (phase +176 degrees, magnitude about 900). A 1 mV probe at the CMFB gate moved the outputs by 1 V in the same direction.

## 2. Cause

At DC the virtual grounds sit halfway between the outputs and the Hall inputs (R0 = R_L), so they follow half of the output common mode. The pair's tail node follows the virtual grounds, and the finite output resistance of the plain tail turned that into a tail current that rises when the output falls. Through the first-stage impedance and the output stage this local loop had a gain of about 10 and positive sign, so the stage without its CMFB was unstable and the CMFB loop only held it. The operating point was also hard to find.

## 3. Fix

The first stage now has an nmos pair on a cascoded nmos tail (120/2 under 160/2, cascode gate from a narrow diode at about 1.1 V), so the tail current no longer follows the virtual grounds. The common-mode loop gain is positive at DC, and the phase margin at tt is about 67 degrees (stab_combiner).
