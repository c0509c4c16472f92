* ==============================================================================
* sequencer.spice    sequencer logic in Icarus, driving the level shifters
* ==============================================================================

* clock of 2.56 MHz and reset made inside Icarus, released 20 us after the start
.subckt spinning_phases vddl vss sense1 sense2 bias demod ripple1 ripple2 settle fast

* The delay must be longer than the transient's largest step (1 us in the
* channel benches). A shorter one makes d_cosim cut the step at an output, and
* when ngspice then rejects the shortened step Icarus has already run past it
* ("time reversal" in the shim). The wrapper module sequencer_clock runs its
* clock and reset ahead by this delay (its DELAY), so the two must agree.
Aseq   null [sense1_d sense2_d bias_d demod_d ripple1_d ripple2_d settle_d fast_d ahead_d]
+      sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_clock.vvp"]
+      delay=1.25u

Alevel [sense1_d sense2_d bias_d demod_d ripple1_d ripple2_d settle_d fast_d]
+      [q_sense1 q_sense2 q_bias q_demod q_ripple1 q_ripple2 q_settle q_fast] level
* 5 ns edges, because 1 ns ones stalled the solver at a bias phase edge
.model level dac_bridge(out_low=0 out_high={vddl} t_rise=5n t_fall=5n)

* ahead leads every phase change by 1 ns. Its bridge sets the breakpoint that
* makes ngspice meet each phase edge with a short step.
Aahead [ahead_d] [ahead] level
Rahead ahead vss 1meg

* logic output stage as 1 kOhm Thevenin sources
* A kit buffer here fails Newton at its first switching step at a phase edge,
* at every step size, so none is used.
Rsense1  q_sense1  sense1  1k
Rsense2  q_sense2  sense2  1k
Rbias    q_bias    bias    1k
Rdemod   q_demod   demod   1k
Rripple1 q_ripple1 ripple1 1k
Rripple2 q_ripple2 ripple2 1k
Rsettle  q_settle  settle  1k
Rfast    q_fast    fast    1k

.ends spinning_phases
