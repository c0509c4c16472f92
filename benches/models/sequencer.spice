* ==============================================================================
* sequencer.spice    sequencer logic in Icarus, driving the phase buffers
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

* Each phase reaches its buffer as a 5 ns ramp that is a fixed function of time
* from its event (real_to_v). A dac_bridge builds its ramp step by step from
* the last accepted point, and with it Newton failed at any step size at phase
* edges (timestep too small), most often with sharp edges.
Areal_sense1  sense1_d  null sense1_r  level
Areal_sense2  sense2_d  null sense2_r  level
Areal_bias    bias_d    null bias_r    level
Areal_demod   demod_d   null demod_r   level
Areal_ripple1 ripple1_d null ripple1_r level
Areal_ripple2 ripple2_d null ripple2_r level
Areal_settle  settle_d  null settle_r  level
Areal_fast    fast_d    null fast_r    level
.model level d_to_real(zero=0 one={vddl} delay=1p)

Aramp_sense1  sense1_r  q_sense1  ramp
Aramp_sense2  sense2_r  q_sense2  ramp
Aramp_bias    bias_r    q_bias    ramp
Aramp_demod   demod_r   q_demod   ramp
Aramp_ripple1 ripple1_r q_ripple1 ramp
Aramp_ripple2 ripple2_r q_ripple2 ramp
Aramp_settle  settle_r  q_settle  ramp
Aramp_fast    fast_r    q_fast    ramp
.model ramp real_to_v(gain=1 transition_time=5n)

* ahead leads every phase change by 1 ns. real_to_v sets no breakpoints, so
* this bridge alone makes ngspice meet each phase edge with a short step.
Aahead [ahead_d] [ahead] marker
Rahead ahead vss 1meg
.model marker dac_bridge(out_low=0 out_high={vddl} t_rise=5n t_fall=5n)

Xdrive vddl vss q_sense1 q_sense2 q_bias q_demod q_ripple1 q_ripple2 q_settle q_fast
+      sense1 sense2 bias demod ripple1 ripple2 settle fast phase_drivers

.ends spinning_phases
