* ==============================================================================
* ripple_loop.spice    chopped integrator of the ripple-reduction loop
* ==============================================================================

.subckt ripple_loop vdd vss ibias vcm sen_p sen_n voh_p voh_n inj_p inj_n r1 r1_b r2 r2_b d1 d1_b d2 d2_b f f_b

* ------------------------------------------------------------------------------
* Input resistors
* ------------------------------------------------------------------------------

* Every resistor is drawn as rhigh units of 125 kOhm (w 0.5 um, l 38.6 um) and
* simulated as one device per string or section. Rs is 80 units and Rs' 20,
* so Rs/Rs' holds at 4 over corners, and the fast tap leaves 20 and 5 units.

* Rs 10 MOhm, 7.5 MOhm shorted in fast mode
XRsp1    sen_p   rsp_tap  vss  rhigh w=0.5u l=2316u
XRsp2    rsp_tap join_p   vss  rhigh w=0.5u l=772u
XRsn1    sen_n   rsn_tap  vss  rhigh w=0.5u l=2316u
XRsn2    rsn_tap join_n   vss  rhigh w=0.5u l=772u

* Rs' 2.5 MOhm, 1.875 MOhm shorted in fast mode
XRvp1    voh_p   rvp_tap  vss  rhigh w=0.5u l=579u
XRvp2    rvp_tap join_p   vss  rhigh w=0.5u l=193u
XRvn1    voh_n   rvn_tap  vss  rhigh w=0.5u l=579u
XRvn2    rvn_tap join_n   vss  rhigh w=0.5u l=193u

* ------------------------------------------------------------------------------
* Fast mode
* ------------------------------------------------------------------------------

* The gates short the driven end of each string, so part of their channel
* charge returns into the low-impedance sources when fast falls, and under
* 2 fC a side reaches Cint. Equal on both sides, it moves only the input
* common mode. The share that follows the signal leaves about 0.1 mV on the
* integrator output at full field, which the loop removes in slow mode
* (transient of the gates and strings alone at every corner, not committed).
XMfspn   sen_p   f    rsp_tap  vss  sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMfspp   sen_p   f_b  rsp_tap  vdd  sg13_hv_pmos w=2u l=0.45u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMfsnn   sen_n   f    rsn_tap  vss  sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMfsnp   sen_n   f_b  rsn_tap  vdd  sg13_hv_pmos w=2u l=0.45u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMfvpn   voh_p   f    rvp_tap  vss  sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMfvpp   voh_p   f_b  rvp_tap  vdd  sg13_hv_pmos w=2u l=0.45u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMfvnn   voh_n   f    rvn_tap  vss  sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMfvnp   voh_n   f_b  rvn_tap  vdd  sg13_hv_pmos w=2u l=0.45u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* ------------------------------------------------------------------------------
* Input chopper
* ------------------------------------------------------------------------------

* r1 and r2 both low opens the integrator input for blanking
XMip1n   join_p  r1    gate_p  vss  sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMip1p   join_p  r1_b  gate_p  vdd  sg13_hv_pmos w=2u l=0.45u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMin1n   join_n  r1    gate_n  vss  sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMin1p   join_n  r1_b  gate_n  vdd  sg13_hv_pmos w=2u l=0.45u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMip2n   join_p  r2    gate_n  vss  sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMip2p   join_p  r2_b  gate_n  vdd  sg13_hv_pmos w=2u l=0.45u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMin2n   join_n  r2    gate_p  vss  sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMin2p   join_n  r2_b  gate_p  vdd  sg13_hv_pmos w=2u l=0.45u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

XMb      ibias  ibias vss    vss  sg13_hv_nmos w=4u  l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMtail   tail   ibias vss    vss  sg13_hv_nmos w=8u  l=2u as=2.32p ad=2.32p ps=16.6u pd=16.6u
XMctail  ctail  ibias vss    vss  sg13_hv_nmos w=4u  l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u

* ------------------------------------------------------------------------------
* First stage, 2 x 10 uA
* ------------------------------------------------------------------------------

* 32 um2 a side for about 1.2 mV sigma, which the loop leaves as ripple
XM1p     first_n gate_p tail  vss  sg13_hv_nmos w=16u l=2u ng=2 as=4.64p ad=4.64p ps=32.6u pd=32.6u
XM1n     first_p gate_n tail  vss  sg13_hv_nmos w=16u l=2u ng=2 as=4.64p ad=4.64p ps=32.6u pd=32.6u
XM3p     first_p load   vdd   vdd  sg13_hv_pmos w=5u  l=1u as=1.45p ad=1.45p ps=10.6u pd=10.6u
XM3n     first_n load   vdd   vdd  sg13_hv_pmos w=5u  l=1u as=1.45p ad=1.45p ps=10.6u pd=10.6u

* The loads take their gate from the midpoint of two 1 MOhm strings. Cint
* carries the output common mode to the inputs, and a first stage with a
* high common-mode impedance closed a positive loop through it.
XRlp     first_p load   vss  rhigh w=0.5u l=308.8u
XRln     first_n load   vss  rhigh w=0.5u l=308.8u

* ------------------------------------------------------------------------------
* Second stage, 2 x 20 uA
* ------------------------------------------------------------------------------

* sinks set by the common-mode loop, 20 uA at balance
XMsinkp  int_p  sinkgate vss  vss  sg13_hv_nmos w=8u l=2u as=2.32p ad=2.32p ps=16.6u pd=16.6u
XMsinkn  int_n  sinkgate vss  vss  sg13_hv_nmos w=8u l=2u as=2.32p ad=2.32p ps=16.6u pd=16.6u
XM6p     int_p  first_p vdd   vdd  sg13_hv_pmos w=10u l=1u ng=2 as=2.9p ad=2.9p ps=20.6u pd=20.6u
XM6n     int_n  first_n vdd   vdd  sg13_hv_pmos w=10u l=1u ng=2 as=2.9p ad=2.9p ps=20.6u pd=20.6u

* Miller capacitor 3 pF with an 8 kOhm nulling resistor
XRzp     first_p zero_p vss  rppd w=1u l=30u
XRzn     first_n zero_n vss  rppd w=1u l=30u
XCcp     int_p   zero_p  cap_cmim w=44.6u l=44.6u
XCcn     int_n   zero_n  cap_cmim w=44.6u l=44.6u

* ------------------------------------------------------------------------------
* Integrating capacitors
* ------------------------------------------------------------------------------

* Cint 16 pF a side, four 4 pF units, bottom plate on the output
XCip1    gate_p  int_p  cap_cmim w=51.6u l=51.6u
XCip2    gate_p  int_p  cap_cmim w=51.6u l=51.6u
XCip3    gate_p  int_p  cap_cmim w=51.6u l=51.6u
XCip4    gate_p  int_p  cap_cmim w=51.6u l=51.6u
XCin1    gate_n  int_n  cap_cmim w=51.6u l=51.6u
XCin2    gate_n  int_n  cap_cmim w=51.6u l=51.6u
XCin3    gate_n  int_n  cap_cmim w=51.6u l=51.6u
XCin4    gate_n  int_n  cap_cmim w=51.6u l=51.6u

* ------------------------------------------------------------------------------
* Output chopper
* ------------------------------------------------------------------------------

* The straight phase d1 takes int_n to the p side. The integrator and the
* gain-of-20 stage both invert, and this crossing makes the loop negative
* with plain wiring (sen_p from out_p, inj_p to sum_p).
XMop1n   int_n  d1    chop_p  vss  sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMop1p   int_n  d1_b  chop_p  vdd  sg13_hv_pmos w=2u l=0.45u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMon1n   int_p  d1    chop_n  vss  sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMon1p   int_p  d1_b  chop_n  vdd  sg13_hv_pmos w=2u l=0.45u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMop2n   int_p  d2    chop_p  vss  sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMop2p   int_p  d2_b  chop_p  vdd  sg13_hv_pmos w=2u l=0.45u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMon2n   int_n  d2    chop_n  vss  sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMon2p   int_n  d2_b  chop_n  vdd  sg13_hv_pmos w=2u l=0.45u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* Rc 1 MOhm
XRcp     chop_p inj_p   vss  rhigh w=0.5u l=308.8u
XRcn     chop_n inj_n   vss  rhigh w=0.5u l=308.8u

* ------------------------------------------------------------------------------
* Common-mode feedback
* ------------------------------------------------------------------------------

* The loop senses after the output chopper, so a testbench that opens the
* chopper breaks the differential and common-mode loops at one point.
* 2 MOhm sense resistors with 100 fF across each
XRmp     chop_p cm      vss  rhigh w=0.5u l=617.6u
XRmn     chop_n cm      vss  rhigh w=0.5u l=617.6u
XCsp     chop_p cm     cap_cmim w=8.1u l=8.1u
XCsn     chop_n cm     cap_cmim w=8.1u l=8.1u

* 2 x 5 uA pair, its sense side mirrored 1:1 into the sink diode
XMc1     cmfb   cm     ctail  vss  sg13_hv_nmos w=4u   l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMc2     cmref  vcm    ctail  vss  sg13_hv_nmos w=4u   l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMd1     cmfb   cmfb   vdd    vdd  sg13_hv_pmos w=2.5u l=1u as=0.73p ad=0.73p ps=5.58u pd=5.58u
XMd2     cmref  cmref  vdd    vdd  sg13_hv_pmos w=2.5u l=1u as=0.73p ad=0.73p ps=5.58u pd=5.58u
XMm      sinkgate cmfb vdd    vdd  sg13_hv_pmos w=2.5u l=1u as=0.73p ad=0.73p ps=5.58u pd=5.58u
XMnd     sinkgate sinkgate vss vss sg13_hv_nmos w=2u l=2u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

XCwsp    sen_p  vss  cparasitic c=50f
XCwsn    sen_n  vss  cparasitic c=50f
XCwvp    voh_p  vss  cparasitic c=50f
XCwvn    voh_n  vss  cparasitic c=50f
XCwjp    inj_p  vss  cparasitic c=50f
XCwjn    inj_n  vss  cparasitic c=50f

.ends ripple_loop
