* ==============================================================================
* channel.spice    Hall and coil current-sensing channel, top level
* ==============================================================================

.subckt channel vdd vss vddl sense1 sense2 bias demod ripple1 ripple2 settle fast
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ hall_a hall_b hall_c hall_d coil_p coil_n out_p out_n

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

Xbias    vdd vss vcm ib_hall ib_ccia ib_inv ib_ripple ib_gm ib_servo ib_comb bias
Xhbias   vdd vss ib_hall trim0 trim1 trim2 trim3 trim4 trim5 trim6 ihall hall_bias

* ------------------------------------------------------------------------------
* Phase level shifters
* ------------------------------------------------------------------------------

Xls_s1   vdd vss vddl sense1  s1 s1_b level_shifter
Xls_s2   vdd vss vddl sense2  s2 s2_b level_shifter
Xls_b    vdd vss vddl bias    b2 b1 level_shifter_mbb
Xls_d    vdd vss vddl demod   d2 d2_b d1 d1_b level_shifter_bbm
Xls_r1   vdd vss vddl ripple1 r1 r1_b level_shifter
Xls_r2   vdd vss vddl ripple2 r2 r2_b level_shifter
Xls_st   vdd vss vddl settle  rst rst_b level_shifter
Xls_f    vdd vss vddl fast    f f_b level_shifter

* ------------------------------------------------------------------------------
* Hall path
* ------------------------------------------------------------------------------

Xspin    vss ihall hall_a hall_b hall_c hall_d b1 b2 s1 s2 sw_p sw_n spin_switch
Xccia    vdd vss ib_ccia vcm sw_p sw_n amp_p amp_n rst rst_b f f_b ccia
Xdemod   amp_p amp_n dem_p dem_n d1 d1_b d2 d2_b demodulator
Xinv     vdd vss ib_inv vcm dem_p dem_n sum_p sum_n inv_p inv_n d1 d1_b d2 d2_b inverting_stage
* V_OH and the inverting stage output carry the field with the same sign, so
* the buffered V_OH pair is crossed into the ripple loop to cancel it there.
Xripple  vdd vss ib_ripple vcm inv_p inv_n vohb_n vohb_p sum_p sum_n
+        r1 r1_b r2 r2_b d1 d1_b d2 d2_b f f_b ripple_loop

* ------------------------------------------------------------------------------
* Coil path and combiner
* ------------------------------------------------------------------------------

Xgm      vdd vss ib_gm vcm coil_p coil_n voh_p voh_n coil_gm
Xservo   vdd vss ib_servo vcm voh_p voh_n vohb_p vohb_n rst rst_b coil_servo
* The combiner inverts both inputs, so the Hall pair and the V_OH pair are
* each crossed into it, and out_p - out_n follows the field for both paths.
Xcomb    vdd vss ib_comb vcm inv_n inv_p voh_n voh_p out_p out_n combiner

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

* about 0.1 fF/um on Metal2 to Metal4 over the planned runs between blocks
XWsw_p   sw_p   vss cparasitic c=30f
XWsw_n   sw_n   vss cparasitic c=30f
XWamp_p  amp_p  vss cparasitic c=40f
XWamp_n  amp_n  vss cparasitic c=40f
XWdem_p  dem_p  vss cparasitic c=20f
XWdem_n  dem_n  vss cparasitic c=20f
XWinv_p  inv_p  vss cparasitic c=60f
XWinv_n  inv_n  vss cparasitic c=60f
XWsum_p  sum_p  vss cparasitic c=20f
XWsum_n  sum_n  vss cparasitic c=20f
* coil_gm's own V_OH wiring is in its extraction, so only the runs to the
* servo and the combiner are estimated here
XWvoh_p  voh_p  vss cparasitic c=40f
XWvoh_n  voh_n  vss cparasitic c=40f
XWvohb_p vohb_p vss cparasitic c=40f
XWvohb_n vohb_n vss cparasitic c=40f
XWihall  ihall  vss cparasitic c=40f
XWcoil_p coil_p vss cparasitic c=30f
XWcoil_n coil_n vss cparasitic c=30f
XWout_p  out_p  vss cparasitic c=50f
XWout_n  out_n  vss cparasitic c=50f
XWvcm    vcm    vss cparasitic c=100f

.ends channel
