* ==============================================================================
* coil_servo.spice    DC servo of V_OH with buffered copies
* ==============================================================================

.subckt coil_servo vdd vss ibias vcm voh_p voh_n vohb_p vohb_n rst rst_b

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* 10 uA in, 1 uA per um of width at L 10 um
XMB0    ibias   ibias   vss     vss     sg13_hv_nmos w=10u l=10u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
XMB1    pb      ibias   vss     vss     sg13_hv_nmos w=10u l=10u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
XMPB    pb      pb      vdd     vdd     sg13_hv_pmos w=10u l=10u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
* cascode gates, narrow diodes at 10 uA
XMNB    nc      pb      vdd     vdd     sg13_hv_pmos w=10u l=10u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
XMNC    nc      nc      vss     vss     sg13_hv_nmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMPG    pc      ibias   vss     vss     sg13_hv_nmos w=10u l=10u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
XMPC    pc      pc      vdd     vdd     sg13_hv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* ------------------------------------------------------------------------------
* V_OH buffers
* ------------------------------------------------------------------------------

* unity-gain, 8 uA, 40 um2 pair for about 1 mV of offset
XMATp   bt_p    ibias   vss     vss     sg13_hv_nmos w=8u l=10u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMAIp   bd_p    voh_p   bt_p    vss     sg13_hv_nmos w=20u l=2u ng=2 as=5.8p ad=5.8p ps=40.58u pd=40.58u
XMAFp   vohb_p  vohb_p  bt_p    vss     sg13_hv_nmos w=20u l=2u ng=2 as=5.8p ad=5.8p ps=40.58u pd=40.58u
XMALp   bd_p    bd_p    vdd     vdd     sg13_hv_pmos w=8u l=2u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMAKp   vohb_p  bd_p    vdd     vdd     sg13_hv_pmos w=8u l=2u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XCWp    vohb_p  vss     cparasitic c=100f

XMATn   bt_n    ibias   vss     vss     sg13_hv_nmos w=8u l=10u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMAIn   bd_n    voh_n   bt_n    vss     sg13_hv_nmos w=20u l=2u ng=2 as=5.8p ad=5.8p ps=40.58u pd=40.58u
XMAFn   vohb_n  vohb_n  bt_n    vss     sg13_hv_nmos w=20u l=2u ng=2 as=5.8p ad=5.8p ps=40.58u pd=40.58u
XMALn   bd_n    bd_n    vdd     vdd     sg13_hv_pmos w=8u l=2u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMAKn   vohb_n  bd_n    vdd     vdd     sg13_hv_pmos w=8u l=2u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XCWn    vohb_n  vss     cparasitic c=100f

* ------------------------------------------------------------------------------
* Proportional path
* ------------------------------------------------------------------------------

* The taps follow the buffered V_OH by 0.8 about the midpoint, so R_g of
* 29 MOhm acts as 145 MOhm for the difference and not at all for the common
* mode. With the integral term the high-pass corner is near 13 Hz at tt.
XR1P    vohb_p  tap_p   vss     rppd w=0.5u l=197u
XR2P    tap_p   mid     vss     rppd w=0.5u l=787u
XR2N    mid     tap_n   vss     rppd w=0.5u l=787u
XR1N    tap_n   vohb_n  vss     rppd w=0.5u l=197u
XRGP    voh_p   tap_p   vss     rhigh w=0.5u l=9000u
XRGN    voh_n   tap_n   vss     rhigh w=0.5u l=9000u

* ------------------------------------------------------------------------------
* Common-mode loop
* ------------------------------------------------------------------------------

* 2 uA a side, +-2 uA of range, about 55 kHz of loop bandwidth
XMCT    ct      ibias   vss     vss     sg13_hv_nmos w=4u l=10u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMC1    vdd     mid     ct      vss     sg13_hv_nmos w=20u l=2u ng=2 as=5.8p ad=5.8p ps=40.58u pd=40.58u
XMC2    pcm     vcm     ct      vss     sg13_hv_nmos w=20u l=2u ng=2 as=5.8p ad=5.8p ps=40.58u pd=40.58u
XMCD    pcm     pcm     vdd     vdd     sg13_hv_pmos w=2u l=10u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMCOp   cq_p    pcm     vdd     vdd     sg13_hv_pmos w=2u l=10u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMCKp   voh_p   pc      cq_p    vdd     sg13_hv_pmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMCSp   cs_p    ibias   vss     vss     sg13_hv_nmos w=2u l=10u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMCLp   voh_p   nc      cs_p    vss     sg13_hv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMCOn   cq_n    pcm     vdd     vdd     sg13_hv_pmos w=2u l=10u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMCKn   voh_n   pc      cq_n    vdd     sg13_hv_pmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMCSn   cs_n    ibias   vss     vss     sg13_hv_nmos w=2u l=10u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMCLn   voh_n   nc      cs_n    vss     sg13_hv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* ------------------------------------------------------------------------------
* Differential integrator
* ------------------------------------------------------------------------------

* Input element: four long pmos in series, gated from a replica at 2.2 nA
* that is 2700 times wider, so they conduct about 1 pA and act as some 40 GOhm
* into 40 pF. The integral term must stay well below the proportional one at
* the corner while the 0.6 uS transconductor still covers +-0.5 uA of coil_gm
* offset, which makes the time constant about a second. Every junction on the
* summing node vgi is biased near zero, because a pA there moves V_OH by volts.
XMOT    ot      ibias   vss     vss     sg13_hv_nmos w=2u l=10u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMO1    od      tap_n   ot      vss     sg13_hv_nmos w=20u l=4u ng=2 as=5.8p ad=5.8p ps=40.58u pd=40.58u
XMO2    w       vgi     ot      vss     sg13_hv_nmos w=20u l=4u ng=2 as=5.8p ad=5.8p ps=40.58u pd=40.58u
XMOL    od      od      vdd     vdd     sg13_hv_pmos w=8u l=4u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMOK    w       od      vdd     vdd     sg13_hv_pmos w=8u l=4u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMQ1    q1      ibias   vss     vss     sg13_hv_nmos w=0.3u l=10u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMQ2    q1      q1      vdd     vdd     sg13_hv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMQ3    q2      q1      vdd     vdd     sg13_hv_pmos w=0.3u l=10u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMQ4    q2      q2      vss     vss     sg13_hv_nmos w=0.3u l=10u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMQ5    pg      q2      vss     vss     sg13_hv_nmos w=0.3u l=10u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMRR    pg      pg      mid     mid     sg13_hv_pmos w=40u l=0.5u ng=4 as=11.6p ad=11.6p ps=80.58u pd=80.58u
XMRA    ps1     pg      tap_p   mid     sg13_hv_pmos w=0.3u l=10u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMRB    ps2     pg      ps1     mid     sg13_hv_pmos w=0.3u l=10u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMRC    ps3     pg      ps2     mid     sg13_hv_pmos w=0.3u l=10u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMRD    vgi     pg      ps3     mid     sg13_hv_pmos w=0.3u l=10u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XCX     vgi     cz      cap_cmim w=163u l=163u
XRZ     cz      w       vss     rppd w=0.5u l=1969u

* The pair compares w with tap_n, the integrator's own reference, so the
* integrator's feed-through cancels and only the integral reaches V_OH.
XMWT    wt      ibias   vss     vss     sg13_hv_nmos w=1u l=10u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XRWP    wt      wsp     vss     rppd w=0.5u l=1182u
XRWN    wt      wsn     vss     rppd w=0.5u l=1182u
XMWP    wdp     w       wsp     vss     sg13_hv_nmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMWN    wdn     tap_n   wsn     vss     sg13_hv_nmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMWDp   wdp     wdp     vdd     vdd     sg13_hv_pmos w=2u l=10u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMWOp   wq_p    wdp     vdd     vdd     sg13_hv_pmos w=2u l=10u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMWKp   voh_p   pc      wq_p    vdd     sg13_hv_pmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMWSp   ws_p    ibias   vss     vss     sg13_hv_nmos w=0.5u l=10u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMWLp   voh_p   nc      ws_p    vss     sg13_hv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMWDn   wdn     wdn     vdd     vdd     sg13_hv_pmos w=2u l=10u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMWOn   wq_n    wdn     vdd     vdd     sg13_hv_pmos w=2u l=10u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMWKn   voh_n   pc      wq_n    vdd     sg13_hv_pmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMWSn   ws_n    ibias   vss     vss     sg13_hv_nmos w=0.5u l=10u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMWLn   voh_n   nc      ws_n    vss     sg13_hv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* ------------------------------------------------------------------------------
* Fast settle
* ------------------------------------------------------------------------------

* rst high puts 60 kOhm in parallel with the pseudo-resistor. With the 1 MOhm
* zero resistor in series with Cx the loop is then a critically damped PI near
* 8 kHz. Its proportional part runs through the integrator, so it carries no
* current once settled and nothing is dropped onto V_OH when rst falls.
* The switch is a lone pmos whose well sits at tap_p, so the integrator's
* summing node sees no biased junction: a pA there moves V_OH by volts.
XRI     tap_p   ii      vss     rppd w=0.5u l=118u
XMS     vgi     rst_b   ii      tap_p   sg13_hv_pmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

.ends coil_servo
