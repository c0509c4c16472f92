servo: high-pass corner of the coil path's V_OH per unit field

* ==============================================================================
* servo.sp    high-pass corner of V_OH against the field
* ==============================================================================

.options reltol=1e-4 method=gear

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

Vdd      vdd  0    dc {vdd} pwl(0 0 10u {vdd})
Xbias    vdd  0    vcm  ib_hall ib_ccia ib_inv ib_ripple ib_gm ib_servo ib_comb bias
XMth     ib_hall   ib_hall   0  0  sg13_hv_nmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMtc     ib_ccia   ib_ccia   0  0  sg13_hv_nmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMti     ib_inv    ib_inv    0  0  sg13_hv_nmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMtr     ib_ripple ib_ripple 0  0  sg13_hv_nmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u

* low-impedance mid-supply for the inverting_stage outputs at hall_* and the
* ripple integrator's virtual ground
Vmid     mid    0  dc {vdd/2} pwl(0 0 10u {vdd/2})

* settle high in the settle run, low for the analyses
.param settle=1
Vrst     rst    0  dc {settle*vdd} pwl(0 0 10u {settle*vdd})
Vrstb    rst_b  0  dc {(1-settle)*vdd} pwl(0 0 10u {(1-settle)*vdd})

* ------------------------------------------------------------------------------
* Coil model
* ------------------------------------------------------------------------------

* field in mT; v(emf) = 32e-9 V per mT/s, the coil's n A of 32e-6 m2
Vfield   field  0  dc 0 ac 1
Gfield   0  emf  field  0  1m
Lfield   emf  0  32u
Ecoil    coil_a  coil_b  emf  0  1
Rcoilp   coil_a  coil_p  10k
Rcoiln   coil_b  coil_n  10k
Ccoilp   coil_p  0  0.5p
Ccoiln   coil_n  0  0.5p

* ------------------------------------------------------------------------------
* Coil path
* ------------------------------------------------------------------------------

Xgm      vdd  0  ib_gm     vcm  coil_p  coil_n  voh_p  voh_n  coil_gm
Xservo   vdd  0  ib_servo  vcm  voh_p  voh_n  vohb_p  vohb_n  rst  rst_b  coil_servo
Xcomb    vdd  0  ib_comb   vcm  mid  mid  voh_p  voh_n  out_p  out_n  combiner

* Rs' 2.5 MOhm into the ripple integrator's virtual ground
XRsp     vohb_p  mid  0  rhigh w=0.5u l=772u
XRsn     vohb_n  mid  0  rhigh w=0.5u l=772u

* next stage: 10 pF per side and 50 kOhm differential
Clp      out_p  0  10p
Cln      out_n  0  10p
XRload   out_p  out_n  0  rppd w=0.5u l=98.5u

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

* With settle low the servo integrator's input hangs on its GOhm element
* alone, and Newton does not converge. A DC-only hold to the other end of the
* element fixes its level: through 1e12 H it is open from a fraction of a
* hertz up, so the corner is that of the bare circuit. gmin is 1e-15, since
* 1e-12 S would pull the pseudo-resistor node by volts.
Rhold    xservo.vgi  hold  100meg noisy=0
Lhold    hold  xservo.tap_p  1e12
.options gmin=1e-15

* Newton does not find this point from ngspice's own start at -40 C, so every
* node of the blocks is seeded from the end of the settle run. The seeds are
* numbered in the order of the list in the control section.
.param seed1=0 seed2=0 seed3=0 seed4=0 seed5=0 seed6=0 seed7=0 seed8=0 seed9=0
+ seed10=0 seed11=0 seed12=0 seed13=0 seed14=0 seed15=0 seed16=0 seed17=0
+ seed18=0 seed19=0 seed20=0 seed21=0 seed22=0 seed23=0 seed24=0 seed25=0
+ seed26=0 seed27=0 seed28=0 seed29=0 seed30=0 seed31=0 seed32=0 seed33=0
+ seed34=0 seed35=0 seed36=0 seed37=0 seed38=0 seed39=0 seed40=0 seed41=0
+ seed42=0 seed43=0 seed44=0 seed45=0 seed46=0 seed47=0 seed48=0 seed49=0
+ seed50=0 seed51=0 seed52=0 seed53=0 seed54=0 seed55=0 seed56=0 seed57=0
+ seed58=0 seed59=0 seed60=0 seed61=0 seed62=0 seed63=0 seed64=0 seed65=0
+ seed66=0 seed67=0 seed68=0 seed69=0 seed70=0 seed71=0 seed72=0 seed73=0
+ seed74=0 seed75=0 seed76=0 seed77=0 seed78=0 seed79=0 seed80=0 seed81=0
+ seed82=0 seed83=0 seed84=0 seed85=0 seed86=0 seed87=0 seed88=0 seed89=0
+ seed90=0 seed91=0 seed92=0 seed93=0 seed94=0 seed95=0 seed96=0 seed97=0
+ seed98=0 seed99=0 seed100=0 seed101=0 seed102=0
.nodeset v(voh_p)={seed1} v(voh_n)={seed2} v(vohb_p)={seed3} v(vohb_n)={seed4}
+ v(out_p)={seed5} v(out_n)={seed6} v(vcm)={seed7} v(ib_gm)={seed8}
+ v(ib_servo)={seed9} v(ib_comb)={seed10}
.nodeset v(xbias.kick)={seed11} v(xbias.m1)={seed12} v(xbias.m2)={seed13}
+ v(xbias.m3)={seed14} v(xbias.m4)={seed15} v(xbias.m5)={seed16}
+ v(xbias.m6)={seed17} v(xbias.m7)={seed18} v(xbias.nb)={seed19}
+ v(xbias.ns)={seed20} v(xbias.pb)={seed21} v(xbias.pcas)={seed22}
.nodeset v(xgm.d1)={seed23} v(xgm.d2)={seed24} v(xgm.gn1)={seed25}
+ v(xgm.gn2)={seed26} v(xgm.gp1)={seed27} v(xgm.gp2)={seed28}
+ v(xgm.nd1)={seed29} v(xgm.nd2)={seed30} v(xgm.ns1)={seed31}
+ v(xgm.ns2)={seed32} v(xgm.nt1)={seed33} v(xgm.nt2)={seed34}
+ v(xgm.p1)={seed35} v(xgm.p2)={seed36} v(xgm.po1)={seed37}
+ v(xgm.po2)={seed38} v(xgm.ps1)={seed39} v(xgm.ps2)={seed40}
+ v(xgm.ptail)={seed41} v(xgm.s1)={seed42} v(xgm.s2)={seed43}
+ v(xgm.x1)={seed44} v(xgm.x2)={seed45} v(xgm.y1)={seed46} v(xgm.y2)={seed47}
.nodeset v(xservo.bd_n)={seed48} v(xservo.bd_p)={seed49} v(xservo.bt_n)={seed50}
+ v(xservo.bt_p)={seed51} v(xservo.cq_n)={seed52} v(xservo.cq_p)={seed53}
+ v(xservo.cs_n)={seed54} v(xservo.cs_p)={seed55} v(xservo.ct)={seed56}
+ v(xservo.cz)={seed57} v(xservo.ii)={seed58} v(xservo.nc)={seed59}
+ v(xservo.od)={seed60} v(xservo.ot)={seed61} v(xservo.pb)={seed62}
+ v(xservo.pc)={seed63} v(xservo.pcm)={seed64} v(xservo.pg)={seed65}
+ v(xservo.ps1)={seed66} v(xservo.ps2)={seed67} v(xservo.ps3)={seed68}
+ v(xservo.q1)={seed69} v(xservo.q2)={seed70} v(xservo.tap_n)={seed71}
+ v(xservo.tap_p)={seed72} v(xservo.vgi)={seed73} v(xservo.w)={seed74}
+ v(xservo.wdn)={seed75} v(xservo.wdp)={seed76} v(xservo.wq_n)={seed77}
+ v(xservo.wq_p)={seed78} v(xservo.ws_n)={seed79} v(xservo.ws_p)={seed80}
+ v(xservo.wsn)={seed81} v(xservo.wsp)={seed82} v(xservo.wt)={seed83}
.nodeset v(xcomb.a)={seed84} v(xcomb.b)={seed85} v(xcomb.cin)={seed86}
+ v(xcomb.cms)={seed87} v(xcomb.ctail)={seed88} v(xcomb.g_n)={seed89}
+ v(xcomb.g_p)={seed90} v(xcomb.gin_n)={seed91} v(xcomb.gin_p)={seed92}
+ v(xcomb.m_n)={seed93} v(xcomb.m_p)={seed94} v(xcomb.ncas)={seed95}
+ v(xcomb.nq)={seed96} v(xcomb.pb)={seed97} v(xcomb.pcm)={seed98}
+ v(xcomb.tail)={seed99} v(xcomb.tc)={seed100} v(xcomb.vg_n)={seed101}
+ v(xcomb.vg_p)={seed102}

.control
set num_threads=1

* settle run from a supply ramp
tran 1u 1m 0 5u uic
let last = length(time) - 1
let settled_offset = v(voh_p)[last] - v(voh_n)[last]

* seeds from its end state, then settle low
* A second op does not start from the first one's solution here, and ngspice
* reads a .nodeset only when it loads the circuit, so each seed is a parameter
* set by alterparam and loaded by reset.
set seeded = (
+ voh_p voh_n vohb_p vohb_n out_p out_n vcm ib_gm ib_servo ib_comb
+ xbias.kick xbias.m1 xbias.m2 xbias.m3 xbias.m4 xbias.m5 xbias.m6 xbias.m7
+ xbias.nb xbias.ns xbias.pb xbias.pcas xgm.d1 xgm.d2 xgm.gn1 xgm.gn2
+ xgm.gp1 xgm.gp2 xgm.nd1 xgm.nd2 xgm.ns1 xgm.ns2 xgm.nt1 xgm.nt2 xgm.p1
+ xgm.p2 xgm.po1 xgm.po2 xgm.ps1 xgm.ps2 xgm.ptail xgm.s1 xgm.s2 xgm.x1
+ xgm.x2 xgm.y1 xgm.y2 xservo.bd_n xservo.bd_p xservo.bt_n xservo.bt_p
+ xservo.cq_n xservo.cq_p xservo.cs_n xservo.cs_p xservo.ct xservo.cz
+ xservo.ii xservo.nc xservo.od xservo.ot xservo.pb xservo.pc xservo.pcm
+ xservo.pg xservo.ps1 xservo.ps2 xservo.ps3 xservo.q1 xservo.q2
+ xservo.tap_n xservo.tap_p xservo.vgi xservo.w xservo.wdn xservo.wdp
+ xservo.wq_n xservo.wq_p xservo.ws_n xservo.ws_p xservo.wsn xservo.wsp
+ xservo.wt xcomb.a xcomb.b xcomb.cin xcomb.cms xcomb.ctail xcomb.g_n
+ xcomb.g_p xcomb.gin_n xcomb.gin_p xcomb.m_n xcomb.m_p xcomb.ncas xcomb.nq
+ xcomb.pb xcomb.pcm xcomb.tail xcomb.tc xcomb.vg_n xcomb.vg_p )
let index = 0
foreach node $seeded
  let index = index + 1
  let value = v($node)[last]
  alterparam seed$&index = $&value
end
alterparam settle = 0
reset

op
let hold_fa = i(lhold) * 1e15
let offset_mv = (v(voh_p) - v(voh_n)) * 1e3
let common_v = (v(voh_p) + v(voh_n)) / 2
let moved_mv = offset_mv - tran1.settled_offset * 1e3
echo "note: the DC hold on the servo integrator's input carries $&hold_fa fA"
echo "note: V_OH operating point $&offset_mv mV differential, $&common_v V common, $&moved_mv mV from the settle run"

ac dec 20 0.1 100k
let h = v(voh_p) - v(voh_n)
wrdata highpass.txt h
.endc

.end
