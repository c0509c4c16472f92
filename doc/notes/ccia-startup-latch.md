# ccia start-up latch with low outputs

## 1 Failure

At the slow corner (ss, 3.0 V, -40 C) the stab_ccia operating point landed with both outputs and virtual grounds near 0 V, in both settle states. The virtual grounds follow the outputs (through the reset switch or the pseudo-resistors), so the input pair was off. The common-mode loop then turned the pmos loads off as well, nothing pulled the first-stage outputs down, and the pmos output stage stayed off. The state is self-consistent, so it can also occur in silicon at power-up.

## 2 Fix

A 2.5 uA nmos bleeder (1u/2u) is placed at the source of each nmos cascode. With the pair off, the bleeders pull the first-stage outputs down, the output stage turns on and the outputs rise to vcm. In normal operation the common-mode loop raises the load current by the same amount, and the bleeders add less than 2 % to the input noise power.

After the fix the stab_ccia runs at tt, slow and fast (-40 C and 105 C each) converge to the intended operating point.
