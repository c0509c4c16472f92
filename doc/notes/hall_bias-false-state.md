# hall_bias: bandgap held in a resistive state at -40 C

## Seen
The startup bench at tt and -40 C gave a Hall bias current that stayed near 215 uA for about 40 us after the supply ramp before it rose to 506 uA (bias_us 46.5 us against the specification's 20 us). At 105 C the same bench passed at 17 us.

## Cause
In the current-mode bandgap both branches carry R2 from their node to ground. With both transistors off, each branch is the same plain resistor, so the error amplifier is satisfied at any current that keeps the transistors off. The start-up sensed the total branch current and released its kick at about 40 % of the final current, inside that region. Setting the transistors' self-heating off made no difference, so the kit's known HBT self-heating stall was not the cause.

## Fix
R2b (on the transistor-array side) was made 5 % lower than R2a. With the transistors off, V_B is then always below V_A, and the amplifier raises the current until the transistors conduct. R1 and R2 were scaled again for 0.5 mA at code 64. The startup bench then gave 9.0 us at -40 C and 8.6 us at 105 C (tt).
