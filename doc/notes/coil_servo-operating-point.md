# Coil servo: operating point with settle low

## 1. What was seen

With settle low, ngspice cannot find the DC operating point of any bench that holds the coil servo. Gmin and source stepping fail, and the run falls back to the transient operating point. With settle high the integrator has a 60 kOhm input path and the operating point converges directly. Replacing the integrator's input element by a linear resistor of 1 GOhm also made it converge.

## 2. Cause

The integrator's input element conducts about 1 pA, so the summing node has an extremely weak DC anchor while the integrator op-amp has its full open-loop gain at DC. The time constant of about a second is required: the integral term must stay far below the 9 nS proportional term at the corner, while the transconductor after it must still cover about +-0.5 uA of coil_gm offset over 1 V.

## 3. Workaround

Benches that hold settle low start with `optran 0 0 0 1u 1m 0`, a 1 ms transient ramp in which every other loop settles. The servo integrator itself does not settle in that time, so the differential V_OH of that operating point is off by 50 to 110 mV (servo bench, tt, slow and fast at 105 C). This is harmless for small-signal analyses. Transient benches should start with settle high, where the operating point converges and the servo settles in its first 400 us.

## 4. Fix

The servo bench now takes its operating point as the held channel benches do (note "channel: held operating point with settle low"): a DC-only hold of 100 MOhm in series with 1e12 H from the integrator's input to the other end of its element, gmin at 1e-15, and `op`. ngspice reaches it by source stepping, which ends in Newton at the circuit's own gmin, at tt, slow and fast, 105 C. The hold carries 4 to 7 fA, and V_OH sits 1.8 to 2.8 mV apart where the 1 ms pseudo-transient had left it 50 to 110 mV apart. The corner moved from 16.47, 11.83 and 25.06 Hz to 16.63, 11.57 and 26.21 Hz (`signoff sim signoff/coilsense.toml servo`). The bench's script fails when the log shows ngspice's pseudo-transient, and prints the method as a note.
