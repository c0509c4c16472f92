# hall_bias: bandgap transistors stop a long transient

## Seen
The 2.5 ms channel run at tt stopped at 468 us with "temperature limiting function received NaN" followed by "timestep too small" on the bandgap's npn13G2. A run with reltol 1e-3 stalled on the same transistors during power-up.

## Cause
The kit's npn13G2 model has a self-heating node, which goes NaN near zero current during power-up and in long runs. At about 5 uA and 0.7 V each transistor dissipates some 4 uW, so the effect it models is negligible here.

## Fix
Both bandgap transistors have selft=0, with the reason beside them. reltol stays at 1e-4, because the power-up stall at 1e-3 remained after the change.
