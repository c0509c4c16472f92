# Coil transconductor: mirror flicker against mirror speed

## 1. What was seen

The first sizing (nmos mirrors L 6 um, pmos turn-around L 5 um, 0.25 V of source degeneration) read 197 nV/rtHz at 1 kHz referred to the input, just at the budget, but the transconductance fell 3 dB at 4.7 MHz. Shortening all mirrors to L 3 um brought the bandwidth to 15.6 MHz but the noise to 288 nV/rtHz.

## 2. Cause

The flicker noise at 1 kHz comes from the mirrors and tails, whose noise currents are referred to the input through about R_deg/2. Doubling the input pair area changed nothing, so the pair itself is not the limit. For a given mirror pole the flicker current falls only with lower gm, and source degeneration divides it by 1 + gm Rs while leaving the pole nearly unchanged, because the output devices' gate capacitance is bootstrapped by their own degeneration.

## 3. Fix

All mirrors carry 0.4 V of rppd degeneration, the nmos mirrors use L 4 um and the pmos turn-around L 2 um. At tt G_mc is 123.2 uS, the transconductance is 3 dB down at 9.0 MHz, and the input-referred noise is 191 nV/rtHz at 1 kHz and 87 nV/rtHz at 100 kHz.
