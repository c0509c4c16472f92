# ccia pseudo-resistor bias

## 1 Design

Each virtual ground is tied to its output by two pmos in series (W/L 0.5u/20u) whose gates sit at vpr. A diode-connected replica (60u/0.5u) takes about 60 nA from vcm and sets vpr, so the series pair is near 20 GOhm at zero bias. The high-pass corner of the stage is 32 Hz at tt, far below the 10 kHz spinning frequency.

## 2 Failures met

The first cut tied each pmos gate and well to its own source, as in the usual back-to-back pseudo-resistor. In simulation that pair measured 5e13 Ohm at 27 C and 2e11 Ohm at 105 C, and it blocks in one direction because the models carry no parasitic bipolar action. Junction leakage at the virtual ground was then the only thing setting its DC level, and the operating point could not be found.

A first replica-biased pair of 2u/10u gave 6.6 GOhm and a 233 Hz corner in a scratch .ac run at tt, which droops a 10 kHz square wave by about 7 %. The devices were narrowed and lengthened to 0.5u/20u.

A gate-biased pair saturates near its bias current (a few pA) once one end moves far away, so it cannot pull a virtual ground that starts far off. Diode-connected clamps (1u/1u, one per direction) are placed across each pair. They carry nothing near zero bias and conduct once the two ends are more than a few hundred mV apart.
