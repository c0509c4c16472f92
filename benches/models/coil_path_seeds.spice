* ==============================================================================
* coil_path_seeds.spice    node seeds of the coil-path benches
* ==============================================================================

* Each .nodeset value is a parameter, numbered in the order of the node list
* that the including deck's control section reads from its settle run, so
* alterparam and reset can load the settled state as Newton's start.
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
