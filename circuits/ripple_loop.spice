* ==============================================================================
* ripple_loop.spice    chopped integrator of the ripple-reduction loop
* ==============================================================================

.subckt ripple_loop vdd vss ibias vcm sen_p sen_n voh_p voh_n inj_p inj_n r1 r1_b r2 r2_b d1 d1_b d2 d2_b f f_b

* ------------------------------------------------------------------------------
* Input resistors
* ------------------------------------------------------------------------------

* All resistors are rhigh units of 250 kOhm (w 0.5 um, l 77.2 um, about
* 40 um2 each). Rs is 40 units, Rs' 10 units and Rc 4 units, so Rs/Rs' holds
* at 4 over corners. Each 10 MOhm string is about 1550 um2 of poly, near
* 0.004 mm2 drawn with spacing.

* Rs 10 MOhm
XRsp01   sen_p  rsp01   vss  rhigh w=0.5u l=77.2u
XRsp02   rsp01  rsp02   vss  rhigh w=0.5u l=77.2u
XRsp03   rsp02  rsp03   vss  rhigh w=0.5u l=77.2u
XRsp04   rsp03  rsp04   vss  rhigh w=0.5u l=77.2u
XRsp05   rsp04  rsp05   vss  rhigh w=0.5u l=77.2u
XRsp06   rsp05  rsp06   vss  rhigh w=0.5u l=77.2u
XRsp07   rsp06  rsp07   vss  rhigh w=0.5u l=77.2u
XRsp08   rsp07  rsp08   vss  rhigh w=0.5u l=77.2u
XRsp09   rsp08  rsp09   vss  rhigh w=0.5u l=77.2u
XRsp10   rsp09  rsp10   vss  rhigh w=0.5u l=77.2u
XRsp11   rsp10  rsp11   vss  rhigh w=0.5u l=77.2u
XRsp12   rsp11  rsp12   vss  rhigh w=0.5u l=77.2u
XRsp13   rsp12  rsp13   vss  rhigh w=0.5u l=77.2u
XRsp14   rsp13  rsp14   vss  rhigh w=0.5u l=77.2u
XRsp15   rsp14  rsp15   vss  rhigh w=0.5u l=77.2u
XRsp16   rsp15  rsp16   vss  rhigh w=0.5u l=77.2u
XRsp17   rsp16  rsp17   vss  rhigh w=0.5u l=77.2u
XRsp18   rsp17  rsp18   vss  rhigh w=0.5u l=77.2u
XRsp19   rsp18  rsp19   vss  rhigh w=0.5u l=77.2u
XRsp20   rsp19  rsp20   vss  rhigh w=0.5u l=77.2u
XRsp21   rsp20  rsp21   vss  rhigh w=0.5u l=77.2u
XRsp22   rsp21  rsp22   vss  rhigh w=0.5u l=77.2u
XRsp23   rsp22  rsp23   vss  rhigh w=0.5u l=77.2u
XRsp24   rsp23  rsp24   vss  rhigh w=0.5u l=77.2u
XRsp25   rsp24  rsp25   vss  rhigh w=0.5u l=77.2u
XRsp26   rsp25  rsp26   vss  rhigh w=0.5u l=77.2u
XRsp27   rsp26  rsp27   vss  rhigh w=0.5u l=77.2u
XRsp28   rsp27  rsp28   vss  rhigh w=0.5u l=77.2u
XRsp29   rsp28  rsp29   vss  rhigh w=0.5u l=77.2u
XRsp30   rsp29  rsp30   vss  rhigh w=0.5u l=77.2u
XRsp31   rsp30  rsp31   vss  rhigh w=0.5u l=77.2u
XRsp32   rsp31  rsp32   vss  rhigh w=0.5u l=77.2u
XRsp33   rsp32  rsp33   vss  rhigh w=0.5u l=77.2u
XRsp34   rsp33  rsp34   vss  rhigh w=0.5u l=77.2u
XRsp35   rsp34  rsp35   vss  rhigh w=0.5u l=77.2u
XRsp36   rsp35  rsp36   vss  rhigh w=0.5u l=77.2u
XRsp37   rsp36  rsp37   vss  rhigh w=0.5u l=77.2u
XRsp38   rsp37  rsp38   vss  rhigh w=0.5u l=77.2u
XRsp39   rsp38  rsp39   vss  rhigh w=0.5u l=77.2u
XRsp40   rsp39  join_p  vss  rhigh w=0.5u l=77.2u
XRsn01   sen_n  rsn01   vss  rhigh w=0.5u l=77.2u
XRsn02   rsn01  rsn02   vss  rhigh w=0.5u l=77.2u
XRsn03   rsn02  rsn03   vss  rhigh w=0.5u l=77.2u
XRsn04   rsn03  rsn04   vss  rhigh w=0.5u l=77.2u
XRsn05   rsn04  rsn05   vss  rhigh w=0.5u l=77.2u
XRsn06   rsn05  rsn06   vss  rhigh w=0.5u l=77.2u
XRsn07   rsn06  rsn07   vss  rhigh w=0.5u l=77.2u
XRsn08   rsn07  rsn08   vss  rhigh w=0.5u l=77.2u
XRsn09   rsn08  rsn09   vss  rhigh w=0.5u l=77.2u
XRsn10   rsn09  rsn10   vss  rhigh w=0.5u l=77.2u
XRsn11   rsn10  rsn11   vss  rhigh w=0.5u l=77.2u
XRsn12   rsn11  rsn12   vss  rhigh w=0.5u l=77.2u
XRsn13   rsn12  rsn13   vss  rhigh w=0.5u l=77.2u
XRsn14   rsn13  rsn14   vss  rhigh w=0.5u l=77.2u
XRsn15   rsn14  rsn15   vss  rhigh w=0.5u l=77.2u
XRsn16   rsn15  rsn16   vss  rhigh w=0.5u l=77.2u
XRsn17   rsn16  rsn17   vss  rhigh w=0.5u l=77.2u
XRsn18   rsn17  rsn18   vss  rhigh w=0.5u l=77.2u
XRsn19   rsn18  rsn19   vss  rhigh w=0.5u l=77.2u
XRsn20   rsn19  rsn20   vss  rhigh w=0.5u l=77.2u
XRsn21   rsn20  rsn21   vss  rhigh w=0.5u l=77.2u
XRsn22   rsn21  rsn22   vss  rhigh w=0.5u l=77.2u
XRsn23   rsn22  rsn23   vss  rhigh w=0.5u l=77.2u
XRsn24   rsn23  rsn24   vss  rhigh w=0.5u l=77.2u
XRsn25   rsn24  rsn25   vss  rhigh w=0.5u l=77.2u
XRsn26   rsn25  rsn26   vss  rhigh w=0.5u l=77.2u
XRsn27   rsn26  rsn27   vss  rhigh w=0.5u l=77.2u
XRsn28   rsn27  rsn28   vss  rhigh w=0.5u l=77.2u
XRsn29   rsn28  rsn29   vss  rhigh w=0.5u l=77.2u
XRsn30   rsn29  rsn30   vss  rhigh w=0.5u l=77.2u
XRsn31   rsn30  rsn31   vss  rhigh w=0.5u l=77.2u
XRsn32   rsn31  rsn32   vss  rhigh w=0.5u l=77.2u
XRsn33   rsn32  rsn33   vss  rhigh w=0.5u l=77.2u
XRsn34   rsn33  rsn34   vss  rhigh w=0.5u l=77.2u
XRsn35   rsn34  rsn35   vss  rhigh w=0.5u l=77.2u
XRsn36   rsn35  rsn36   vss  rhigh w=0.5u l=77.2u
XRsn37   rsn36  rsn37   vss  rhigh w=0.5u l=77.2u
XRsn38   rsn37  rsn38   vss  rhigh w=0.5u l=77.2u
XRsn39   rsn38  rsn39   vss  rhigh w=0.5u l=77.2u
XRsn40   rsn39  join_n  vss  rhigh w=0.5u l=77.2u
* Rs' 2.5 MOhm
XRvp01   voh_p  rvp01   vss  rhigh w=0.5u l=77.2u
XRvp02   rvp01  rvp02   vss  rhigh w=0.5u l=77.2u
XRvp03   rvp02  rvp03   vss  rhigh w=0.5u l=77.2u
XRvp04   rvp03  rvp04   vss  rhigh w=0.5u l=77.2u
XRvp05   rvp04  rvp05   vss  rhigh w=0.5u l=77.2u
XRvp06   rvp05  rvp06   vss  rhigh w=0.5u l=77.2u
XRvp07   rvp06  rvp07   vss  rhigh w=0.5u l=77.2u
XRvp08   rvp07  rvp08   vss  rhigh w=0.5u l=77.2u
XRvp09   rvp08  rvp09   vss  rhigh w=0.5u l=77.2u
XRvp10   rvp09  join_p  vss  rhigh w=0.5u l=77.2u
XRvn01   voh_n  rvn01   vss  rhigh w=0.5u l=77.2u
XRvn02   rvn01  rvn02   vss  rhigh w=0.5u l=77.2u
XRvn03   rvn02  rvn03   vss  rhigh w=0.5u l=77.2u
XRvn04   rvn03  rvn04   vss  rhigh w=0.5u l=77.2u
XRvn05   rvn04  rvn05   vss  rhigh w=0.5u l=77.2u
XRvn06   rvn05  rvn06   vss  rhigh w=0.5u l=77.2u
XRvn07   rvn06  rvn07   vss  rhigh w=0.5u l=77.2u
XRvn08   rvn07  rvn08   vss  rhigh w=0.5u l=77.2u
XRvn09   rvn08  rvn09   vss  rhigh w=0.5u l=77.2u
XRvn10   rvn09  join_n  vss  rhigh w=0.5u l=77.2u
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
XRlp1    first_p lp1    vss  rhigh w=0.5u l=77.2u
XRlp2    lp1    lp2     vss  rhigh w=0.5u l=77.2u
XRlp3    lp2    lp3     vss  rhigh w=0.5u l=77.2u
XRlp4    lp3    load    vss  rhigh w=0.5u l=77.2u
XRln1    first_n ln1    vss  rhigh w=0.5u l=77.2u
XRln2    ln1    ln2     vss  rhigh w=0.5u l=77.2u
XRln3    ln2    ln3     vss  rhigh w=0.5u l=77.2u
XRln4    ln3    load    vss  rhigh w=0.5u l=77.2u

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
XRcp01   chop_p rcp01   vss  rhigh w=0.5u l=77.2u
XRcp02   rcp01  rcp02   vss  rhigh w=0.5u l=77.2u
XRcp03   rcp02  rcp03   vss  rhigh w=0.5u l=77.2u
XRcp04   rcp03  inj_p   vss  rhigh w=0.5u l=77.2u
XRcn01   chop_n rcn01   vss  rhigh w=0.5u l=77.2u
XRcn02   rcn01  rcn02   vss  rhigh w=0.5u l=77.2u
XRcn03   rcn02  rcn03   vss  rhigh w=0.5u l=77.2u
XRcn04   rcn03  inj_n   vss  rhigh w=0.5u l=77.2u
* ------------------------------------------------------------------------------
* Common-mode feedback
* ------------------------------------------------------------------------------

* The loop senses after the output chopper, so a testbench that opens the
* chopper breaks the differential and common-mode loops at one point.
* 2 MOhm sense resistors with 100 fF across each
XRmp01   chop_p rmp01   vss  rhigh w=0.5u l=77.2u
XRmp02   rmp01  rmp02   vss  rhigh w=0.5u l=77.2u
XRmp03   rmp02  rmp03   vss  rhigh w=0.5u l=77.2u
XRmp04   rmp03  rmp04   vss  rhigh w=0.5u l=77.2u
XRmp05   rmp04  rmp05   vss  rhigh w=0.5u l=77.2u
XRmp06   rmp05  rmp06   vss  rhigh w=0.5u l=77.2u
XRmp07   rmp06  rmp07   vss  rhigh w=0.5u l=77.2u
XRmp08   rmp07  cm      vss  rhigh w=0.5u l=77.2u
XRmn01   chop_n rmn01   vss  rhigh w=0.5u l=77.2u
XRmn02   rmn01  rmn02   vss  rhigh w=0.5u l=77.2u
XRmn03   rmn02  rmn03   vss  rhigh w=0.5u l=77.2u
XRmn04   rmn03  rmn04   vss  rhigh w=0.5u l=77.2u
XRmn05   rmn04  rmn05   vss  rhigh w=0.5u l=77.2u
XRmn06   rmn05  rmn06   vss  rhigh w=0.5u l=77.2u
XRmn07   rmn06  rmn07   vss  rhigh w=0.5u l=77.2u
XRmn08   rmn07  cm      vss  rhigh w=0.5u l=77.2u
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
