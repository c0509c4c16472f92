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
not worked through, again without simulation. A third round read the first
cut of the circuits and benches, measured its blockers with short runs at tt
on the schematic, and then worked the revised plan through by reading. A
fourth round read the channel after its first whole-channel sign-off, ran it
at tt, at two crossed corners and on one mismatch sample, and then worked the
revised plan through by reading. A fifth round reran the channel and step
benches with one change at a time and read the saved nodes of one solver
stop. Each finding below names the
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
     - the channel bench leaving reset at 5 mT (make ripple-field), held to
       the ripple limit. Run once at tt it gave 189.85 uT, because the fast
       mode ends at the peak of the integrator's triangle. Missed, on the
       pending list.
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

4 Findings of the third round
=============================

Findings 9 to 12 come from runs of the first cut and findings 13 to 17 from
reading the revised plan. The first of them did not hold once the DC state
was found properly, as its row says.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With settle low, the held operating point put the ccia's virtual
       grounds 485/269 mV from its outputs at -40 C, 351/115 mV at 27 C and
       106/17 mV at 105 C, with the inverting stage at its rails. After its
       pseudo-resistor time constant the Hall path would stop working, and no
       transient of a few ms could show it.
     - high
     - Those points were the end of a 50 us pseudo-transient, not DC
       solutions (ngspice's optran skips Newton and returns its last state,
       and 1.6 pA still flowed in each Cin unit). Found by Newton from a
       settled state, the first cut's virtual grounds sat within 1 mV of
       their outputs at tt and slow, but 17 mV above them at fast, 105 C,
       where 10 pA leaked from the pmos reset switch's junction at vdd. Each
       held bench checks the settled virtual grounds within 30 mV of the
       outputs, the inverting stage split below 0.5 V and the servo
       integrator's input within 30 mV. The first cut then came to 21.9 and
       24.7 mV at tt and slow, 105 C, and was replaced by a cell without that
       leakage (note "ccia DC path with settle low"), under 0.2 mV in the
       scratch runs of the held benches.
     - the held benches (bandwidth and noise) at every corner and at -40 C
       and 105 C, which print the three figures and fail beyond them. The
       step bench takes its coil gain with settle high, since the coil path
       does not see the ccia's DC state.
   * - The held benches reached their operating point through a 50 us
       pseudo-transient, against DC time constants of up to a second, and
       refused to run.
     - high
     - A settle transient of 0.3 s from a supply ramp (settle high for 1
       ms, then low), whose end state is judged, then runs that seed every
       node there and find the operating point with settle low, with DC-only
       holds on the three pseudo-resistor nodes whose currents they print.
       Newton, gmin or source stepping that completes, and the same with 1e-12
       S from every node to ground are tried in turn (at tt and slow, 105 C
       Newton alone did not converge); an operating point from ngspice's
       pseudo-transient, or more than 50 mV from the settled state on a main
       node (another DC state, as Newton found at slow, 105 C), is refused.
     - bandwidth and noise rows at every corner and temperature end.
   * - The 2.56 MHz clock entered ngspice as an analog pulse, so every clock
       edge was a breakpoint and 2.5 ms of the channel took more than 70
       minutes.
     - high
     - The clock and reset are made inside Icarus by the bench wrapper
       sequencer_clock, with a d_cosim delay longer than the largest step
       and a breakpoint 1 ns ahead of each phase edge, and the resistor
       strings are one kit device each. 520 us of the channel took 8,969
       time points and 283 s at tt, against 46,724 points and 983 s with
       the analog clock.
     - the CPU time and time points of each long run, printed by the channel
       and step benches and recorded in the README.
   * - The pending list gave signoff's limit of 30 minutes a run as the
       reason that whole-channel rows were not measured, but a bench can raise
       that limit.
     - medium
     - A bench that needs more than 30 minutes sets minutes with its reason.
       The CPU budget keeps such runs rare.
     - the reasons on the pending list.
   * - The DC error of the first finding is chopped into ripple. 236 mV of
       differential ccia error becomes 4.7 V at the inverting stage, about
       twice what the ripple loop can take away, and leaves about 2 mT of
       ripple.
     - high
     - The measured error was not the DC state (first row). The DC path is
       to be set by design: a replica-biased pseudo-resistor of 4.5 GOhm with
       its wells at the output, no clamps, and reset switches with no biased
       junction on the virtual ground, with which 0.25 pA of extra leakage on
       one side moves the ccia output by 1.2 mV on a standalone deck. That
       cell is now circuits/ccia.spice.
     - the held benches' DC checks at every corner and temperature end.
   * - Held in phase 1, the ripple loop is an unchopped servo that makes the
       inverting stage follow V_OH, so the coil's low-frequency noise returns
       through the Hall path. A held .noise gives about 214 uT rms where
       spinning operation gives about 28 uT.
     - high
     - The noise estimate weights each source by its transfer in spinning
       operation.
     - noise row; a test in which a coil 1/f density alone gives its
       hand-calculated figure.
   * - A 2.5 ms channel run takes about 29 minutes of CPU, so eight channel
       runs and three step benches need 38 to 57 minutes on 8 cores.
     - high
     - A fast mode of the ripple loop for the 4 periods after settle, so that
       the channel run ends at 1.625 ms. The CPU cap is set from one whole run
       at the slow corner.
     - stab_integrator in both modes, the CPU records in the README.
   * - The model bench's transistor step from a supply ramp never leaves
       settle, so the Hall share of the response after 2 us is missing from
       the comparison.
     - medium
     - The transistor step starts from the held operating point with settle
       low, and the model runs in the same held state.
     - model_agreement row. Not built yet, on the pending list.
   * - The transconductor bench loads coil_gm with C_AC and a virtual ground
       only, so nothing sets V_OH and it sits at a rail.
     - medium
     - The bench includes the coil_servo schematic and fails when V_OH is more
       than 50 mV from the servo's target.
     - bandwidth row of the coil_gm configuration. Not built yet, on the
       pending list.

5 Findings of the fourth round
==============================

The first three findings below come from runs of the landed channel, the
others from reading the revised plan and the planned faults.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The Hall bias stops the solver. "timestep too small" in the bandgap's
       transistor voided 3 of 14 sign-off transients and a run at ff, 3.6 V,
       -40 C, each at the demod edge where the next sense switch closes, and
       it stopped every run with the looser tolerances that would halve the
       CPU time. The same bandgap with pnpMPA stopped too.
     - high
     - Not in the Hall bias. Three recorded attempts changed the Hall bias
       (DAC cascode, decoupled reference gate, pnpMPA), the level shifters
       (short delay-line devices, power-up state) and the bench's phase
       bridge and integration method. Each removed the stops it aimed at and
       moved others. The kick load and the power-up caps stay in the design,
       because they removed the supply-ramp stops. The phase-edge stops were
       then found to start at the bench's phase drivers (section 6).
     - Every transient of the sign-off, on every mismatch sample and at the
       crossed corners, must run to its end (note "channel: transients
       stopped at a phase edge in the hall_bias bandgap").
   * - fast falls one clock after a phase edge, at a turning point of the
       integrator's triangle. Leaving reset with 5 mT present the ripple
       jumped to 415 uT when fast fell and was 190 uT over the window.
     - medium
     - fast falls at cycle 68 of the last half period, where the triangle
       crosses its mean.
     - `make ripple-field`; the channel bench prints the ripple of the first
       and last period of its window.
   * - stab_servo and stab_combiner take their margins about the end of a
       1 ms pseudo-transient, not a DC solution.
     - medium
     - A DC operating point seeded from a settle run, as in the held bench.
     - servo_phase_margin, combiner_phase_margin and
       combiner_cm_phase_margin, whose runs must reach their operating point
       by Newton or completed stepping.
   * - The CPU list left out the held benches, whose settle runs alone took
       85 CPU-minutes, so the whole sign-off needs at least 350 CPU-minutes,
       about 54 minutes on 8 cores, and the step bench at slow runs two
       16-minute transients in a row.
     - high
     - Bandwidth and noise come from one held bench with one settle run, the
       model's agreement from the step bench's own step, and the budget is
       about 200 CPU-minutes with the step bench under 30.
     - CPU time of every long run and their sum in the README; the sign-off
       time.
   * - The trim reads the coil gain at 50 kHz with settle high, where the
       servo shunts about 2 % of the coil current, and the Hall gain with the
       coil silent, where the blanked integrator's triangle adds about 1 %.
       After trim the Hall gain sits 3 % below the coil gain at tt and 4.7 %
       at fast, +0.42 dB of flatness against the specification's 0.5 dB.
     - medium
     - The coil gain is read at 200 kHz and the Hall gain with the coil
       active, so that V_OH cancels the field at the integrator as in
       service.
     - gain_typical, gain and the flatness rows.
   * - Held in phase 1 the integrator forces the inverting stage output to
       follow V_OH, so the split check of 0.5 V cannot trip, and 30 mV a side
       passes a differential ccia error five times the 5 mV budget.
     - medium
     - The held bench holds the ccia's differential DC error within 5 mV and
       judges the ripple integrator's differential output against its range.
     - The held bench's DC-state check at every corner and temperature end,
       with tests of both limits in either order and sign.
   * - The transconductor bench holds V_OH with the coil servo, and decks that
       hold the servo with settle low found no operating point at -40 C,
       where the drawn block's one row is judged.
     - medium
     - The bench holds the servo in its settle-high state and reads its upper
       -3 dB point against the gain at 200 kHz.
     - bandwidth row of the coil_gm configuration at -40 C and 105 C.
   * - The planned model fault, C0 entered 20 % large, moves K_H and R0 C0
       together, and the trim brings K_L onto the new K_H, so the trimmed
       response stays flat and no model row moves.
     - medium
     - The model fault must survive the trim, for example Rs' entered equal
       to Rs, which leaves the field near f_spin uncancelled at the
       integrator and cuts the notch back into the response.
     - flatness rows of the model bench under that fault. The model is not
       built yet and the fault stands on the pending list.

6 Findings of the fifth round
=============================

Three rounds of work had gone to solver stops at phase edges. The channel and
step benches were run again with one change at a time, and the nodes saved
just before one stop were read. The three findings are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - "timestep too small" voided one to five transients of each sign-off,
       and every fix tried moved the stops elsewhere. The last accepted point
       of one stop lay 2 ns into a bias ramp, with a kit buffer of the bench's
       phase drivers just starting to switch and nothing else moving. ngspice
       names the first node in its own order that failed, so the Hall plate
       and the bandgap transistor were named.
     - high
     - The spinning transients carry 1 fF from every node to ground
       (cshunt). The sequencer model drives each level shifter through 1 kOhm
       from its bridge, with 5 ns edges, in place of the kit buffer, and holds
       the phases low until the supplies are up, with ahead leading that
       edge.
     - every transient of the sign-off, and the channel at ff, 3.6 V, -40 C
       and at ss, 3.0 V, 105 C, run to their end (README, section 2).
   * - With the stops, the gain, step, supply, offset and ripple rows at tt
       went onto the pending list after having been met, so CI stayed green
       while those rows had no value.
     - high
     - A stop is mended when it is found, and a row once met stays off the
       pending list.
     - the pending list, which no longer holds those rows.
   * - cshunt in every analysis broke the step bench's coil-gain operating
       point. After a 2 ms settle run with 1 fF more on each node, the servo's
       pseudo-resistor nodes sat up to 1 V from their DC values at -40 C, and
       Newton failed from that nodeset. Those nodes are slow enough at
       -40 C that 1 fF moves their state after 2 ms.
     - low
     - The node floor stays out of settle runs, operating points, .ac and
       .noise. The output is valid 0.8 ms after reset (README, section 3),
       and the servo's settling at power-up is for the datasheet.
     - the step bench's coil gain at every corner. The datasheet is not
       written yet and stands on the pending list.
