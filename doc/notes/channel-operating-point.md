# channel: no operating point for the whole channel

## Seen
The first bandwidth runs at tt (27 C and the corner temperatures) stopped with "Transient op failed, timestep too small" after Newton, gmin stepping and source stepping had failed. Bisecting in scratch decks showed that every part converged alone: the Hall front end with settle high, the Hall path with the ripple loop closed, the coil path with the combiner, and the phase path of kit buffers and level shifters. All analog blocks together converged through ngspice's pseudo-transient (optran) when their phases came from static sources, but not when the level shifters drove them. The pseudo-transient with 1 us steps failed on the make-before-break and break-before-make shifters alone, and succeeded with 10 ns steps.

## Cause
Two things meet. Newton alone cannot settle the ccia's virtual grounds, whose only DC path with settle low is the pseudo-resistors (see the ccia notes), and the ripple integrator has no DC path at all while blanked. The pseudo-transient that gets round this needs steps fine enough for the level shifters' latches, and it stops long before the pseudo-resistor nodes settle, whose time constants are seconds. In the held state the result is then not a real operating point: the ccia inputs were found 0.2 V from its outputs and the inverting stage was driven to its rails.

## Fix
The transient benches no longer use an operating point. They start from a supply ramp with `uic`, with the sequencer in reset until 20 us, so that settle closes the ccia's reset switches and the ripple loop is held closed in phase 1 (a change of the sequencer's reset state). The held-phase benches keep the ripple loop closed in phase 1, reach their operating point through `optran 0 0 0 10n 50u 0`, and check it: a bench whose ccia inputs sit more than 30 mV from its outputs, or whose inverting stage is split by more than 0.5 V, writes no data and fails. The bandwidth and noise rows stay on the pending list until the ccia's DC path is mended.
