# inverting_stage: where the loops are broken

## 1 Design

R1, R2 and the input chopper all meet at the sum_* pins, and R2 and the second stage meet at out_*, so no pin of the block lies in series with either loop. The inner chopper between the first and second stages is built from pmos switches only, gated by d1_b and d2_b, while the input chopper uses transmission gates. A testbench that drives d1 and d1_b both high keeps the input chopper closed through its nmos halves and opens the inner chopper. stab_inverting places its Tian probes in place of the two straight inner switches, which breaks the differential loop and the common-mode loop (which senses out_* and acts on the first-stage loads) at one real point.

## 2 Consequence

The probe replaces the on resistance of two 2 um pmos switches (a few kOhm into the second-stage gate and the Miller capacitor), which the bench therefore leaves out. The switches' own capacitance stays in place, because they are present and held open.

## 3 Rejected variant

A first-stage load with a resistive common-mode midpoint and common-mode feedback on the output sinks, as used in ripple_loop, moved the common-mode loop out of the inner chopper. The probe then saw almost no common-mode return (0.0004 at DC), so that variant was not kept for this block. The current-source load shows no right-half-plane behaviour here at tt, ss and ff from -40 C to 105 C, because R1 to the low-impedance demodulator output holds the input common mode.
