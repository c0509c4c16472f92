* ==============================================================================
* sequencer.spice    sequencer logic in Icarus, driving the phase buffers
* ==============================================================================

* clock of 2.56 MHz and rst_n released 20 us after the supplies start
.subckt spinning_phases vddl vss sense1 sense2 bias demod ripple1 ripple2 settle fast

* An analog clock, because a digital oscillator let Icarus run ahead of time
* steps that ngspice later rejected ("time reversal" in the d_cosim shim).
Vclk   clk   vss  pulse(0 {vddl} 100n 2n 2n 193.3125n 390.625n)

Vrst   rst_n vss  pwl(0 0 20u 0 20.002u {vddl})
* one threshold, because an unknown band makes Icarus see two rising edges
Aedge  [clk rst_n] [clk_d rst_n_d] edge
.model edge adc_bridge(in_low={vddl/2} in_high={vddl/2})

Aseq   [clk_d rst_n_d] [sense1_d sense2_d bias_d demod_d ripple1_d ripple2_d settle_d fast_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

Alevel [sense1_d sense2_d bias_d demod_d ripple1_d ripple2_d settle_d fast_d]
+      [q_sense1 q_sense2 q_bias q_demod q_ripple1 q_ripple2 q_settle q_fast] level
* 5 ns edges, because 1 ns ones stalled the solver at a bias phase edge
.model level dac_bridge(out_low=0 out_high={vddl} t_rise=5n t_fall=5n)

Xdrive vddl vss q_sense1 q_sense2 q_bias q_demod q_ripple1 q_ripple2 q_settle q_fast
+      sense1 sense2 bias demod ripple1 ripple2 settle fast phase_drivers

.ends spinning_phases
