.. ==============================================================================
.. design_review.rst    findings against the plan and how each is covered
.. ==============================================================================

=============
Design review
=============

1 Method
========

The plan was reviewed against the specification alone, by reading and by hand
calculation, with concrete cases worked through at the worst corner. A second
round read the revised plan and the specification for cases that the first had
not worked through, again without simulation. Each finding below names the
failing case, its severity, the fix taken into the design or the reason for
none, and the bench or run that covers it.

2 Findings of the first round
=============================

The findings below were each checked by hand before the plan was changed.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - V_OH swings C0/C_AC times the output. With C_AC = 20 pF and C0 = 40 pF a
       full-scale reversal moves V_OH by 2 V, beyond the range of a regulated
       cascode at 3.0 V and -40 C, so the coil path clips near 2.5 to 3.5 mT.
     - high
     - G_mc 125 uS, C0 20 pF, R0 = R_L = 4 MOhm, C_AC 80 pF: V_OH moves
       +-0.13 V at +-5 mT.
     - step bench, +5 mT and -5 mT levels (gain rows) at every corner; the
       step bench prints the peak V_OH excursion.
   * - The trimmed gain is K_H, and 2M/R_deg leaves out the pair's 2/gm, the V_OH
       capacitance and the spinning loss of the Hall path. An nmos pair on the
       common substrate loses another 17 % to body effect. The typical gain
       lands at 158 to 187 V/T.
     - high
     - pmos pair with each bulk at its own source; C0 sized on the simulated
       G_mc at tt; the trim takes the Hall gain from a spinning transient.
     - gain_typical and gain rows (step bench).
   * - The ripple loop nulls any field component near f_spin and cuts a notch
       of -0.5 dB (-1 dB at the fast corner) into the combined response.
     - high
     - The ripple loop also senses the buffered V_OH through Rs C0/C_AC with
       the opposite sign, so only ripple is left at its input.
     - flatness rows of the model bench (not built yet, on the pending list);
       ripple rows of the channel bench.
   * - The integrator and the inverting_stage both invert, so with both
       choppers in step the ripple loop has a right-half-plane pole and rails
       within 1 ms.
     - medium
     - One differential pair is crossed inside the ripple loop, in its output
       chopper.
     - integrator_phase_margin row (whole ripple loop with its sign); ripple
       rows.
   * - The bias switches took the complements of the sense phases, so the
       plate saw its bias open on the edge that closed the other phase's sense
       switches, and the ccia saturated every 50 us.
     - high
     - A separate bias phase changes in the middle of a two-cycle sense gap
       and is made before it is broken.
     - offset and ripple rows at every corner and on the mismatch samples; the
       channel bench prints the ccia output's peak excursion.
   * - The demodulator phases copied the full-cycle gap, so the chopped
       inverting_stage loop was open for 390 ns and each reconnection put about
       0.25 pC into C0.
     - medium
     - One demod signal drives the demodulator, the inverting_stage choppers
       and the ripple loop's output chopper through a break-before-make level
       shifter with a gap of a few ns.
     - ripple and offset rows; the channel bench prints the inverting_stage
       output's peak excursion.
   * - settle lasted 16 periods and overlapped the offset window, and the run
       grew to 4.5 ms.
     - medium
     - settle lasts 4 periods, and the window opens 5 loop time constants after
       its release at the slow corner.
     - the channel bench fails when settle is high in its window.
   * - With R0 in rhigh, R0C0 grows to 128 us at the slow corner and the coil
       path's flicker noise reaches the noise limit.
     - medium
     - R0 and R_L in rppd; the noise budget is closed at the slow corner.
     - noise row at every corner and at -40 C and 105 C.

3 Findings of the second round
==============================

These cases were found by reading, and the design answers each as listed.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Leaving reset with 5 mT present stores that phase's Hall voltage on
       Cin, and the ripple loop needs 3.45 V of integrator swing where 2.9 V
       is available. About 280 uT of ripple remains.
     - medium
     - Rc 1 MOhm and Cint 16 pF (f0 1 kHz), so the loop needs about 1.4 V of
       integrator output.
     - the channel bench leaving reset at 5 mT (make ripple-field), to be
       held to the ripple limit. It is not run yet and stands on the pending
       list.
   * - A floating two-terminal coil has no DC path, and leakage walks the
       coil_gm gates to a rail.
     - medium
     - Two equal 1 MOhm kit resistors from coil_p and coil_n to vcm inside
       coil_gm. The coil is floating in every bench.
     - every bench with the coil model, which has no DC path of its own.
   * - The ccia is shown stable only with settle low. With its reset switch
       closed the feedback factor rises to nearly 1 and the stage can ring
       through the whole settle time.
     - medium
     - The ccia is made stable in both states.
     - stab_ccia runs with settle low and high and reports the lower margins
       (ccia_phase_margin and ccia_cm_phase_margin rows).
   * - A steady field is not cancelled at the ripple integrator (V_OH is AC
       coupled), so at the fast corner the Hall gain at DC droops against AC
       and the trim compensates wrongly.
     - medium
     - f0 halved to 1 kHz by doubling Cint. The trim takes the Hall gain from
       a spinning transient, so the droop that is left is in it.
     - gain rows (step bench); the model's flatness rows carry the loop's
       effect on the Hall gain once the model is built.
   * - A constant-gm reference gives an I_H that follows 1/(mobility R^2), so at
       the slow corner K_L falls 10 % below K_H even at the top trim code.
     - high
     - The Hall bias unit comes from a current-mode bandgap whose current is
       set by rppd resistors, so I_H follows the 1/R of K_H.
     - trim rows and gain rows at every corner.
