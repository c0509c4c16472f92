* ==============================================================================
* fixture.spice    shared bench surroundings of the channel
* ==============================================================================

* ------------------------------------------------------------------------------
* Phases held in phase 1
* ------------------------------------------------------------------------------

* sense1 high, bias and demod in phase 1 through kit buffers, and settle as
* settle_level gives it. The ripple loop is held closed in phase 1 and not
* blanked, because a blanked integrator has no DC path and its operating point
* is undefined.
.subckt held_phases vddl vss sense1 sense2 bias demod ripple1 ripple2 settle fast settle_level
Xsense1  sense1  vddl vddl vss sg13g2_buf_2
Xsense2  sense2  vss  vddl vss sg13g2_buf_2
Xbias    bias    vss  vddl vss sg13g2_buf_2
Xdemod   demod   vss  vddl vss sg13g2_buf_2
Xripple1 ripple1 vddl vddl vss sg13g2_buf_2
Xripple2 ripple2 vss  vddl vss sg13g2_buf_2
Xsettle  settle  settle_level vddl vss sg13g2_buf_2
Xfast    fast    vss  vddl vss sg13g2_buf_2
.ends held_phases

* ------------------------------------------------------------------------------
* ADC input
* ------------------------------------------------------------------------------

.subckt adc_load out_p out_n
Cp    out_p 0     10p
Cn    out_n 0     10p
Rd    out_p out_n 50k
.ends adc_load
