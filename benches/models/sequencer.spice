* ==============================================================================
* sequencer.spice    sequencer logic in Icarus, driving the phase buffers
* ==============================================================================

* clock of 2.56 MHz and rst_n released 20 us after the supplies start
.subckt spinning_phases vddl vss sense1 sense2 bias demod ripple1 ripple2 settle

* The clock is a digital source, so the analog solver only meets its events
* and resolves no clock edges of its own.
Vosc   osc_control vss 0
Aclock osc_control clk_d clock
.model clock d_osc(cntl_array=[-1 1] freq_array=[2.56e6 2.56e6] duty_cycle=0.5
+      init_phase=0 rise_delay=1e-12 fall_delay=1e-12)

Vrst   rst_n vss  pwl(0 0 20u 0 20.002u {vddl})
Aedge  [rst_n] [rst_n_d] edge
.model edge adc_bridge(in_low={vddl/2} in_high={vddl/2})

Aseq   [clk_d rst_n_d] [sense1_d sense2_d bias_d demod_d ripple1_d ripple2_d settle_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

Alevel [sense1_d sense2_d bias_d demod_d ripple1_d ripple2_d settle_d]
+      [q_sense1 q_sense2 q_bias q_demod q_ripple1 q_ripple2 q_settle] level
* 5 ns edges, because 1 ns ones stalled the solver at a bias phase edge
.model level dac_bridge(out_low=0 out_high={vddl} t_rise=5n t_fall=5n)

Xdrive vddl vss q_sense1 q_sense2 q_bias q_demod q_ripple1 q_ripple2 q_settle
+      sense1 sense2 bias demod ripple1 ripple2 settle phase_drivers

.ends spinning_phases
