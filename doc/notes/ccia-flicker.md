# ccia input-referred noise

The stage is placed between the spinning switch and the demodulator, so its noise near 10 kHz and the odd harmonics moves into the Hall band. Its own 1/f corner lies above 100 kHz on these sg13_hv devices.

With an input pair of 200u/0.5u, a scratch .noise run at tt gave 29 nV/rtHz at 10 kHz and 10.3 nV/rtHz at 100 kHz, referred to the differential input. The pair was lengthened to 400u/1u at the same gm/Id. This gave 17.4 nV/rtHz at 10 kHz, 7.4 nV/rtHz at 100 kHz and 5.6 nV/rtHz at 1 MHz. The 6 nV/rtHz target at 100 kHz is still not met, because flicker noise from the pair and the pmos loads remains above the white floor there. Making the bleeders longer did not change the figure.
