stab_servo: loop gain of the coil DC servo by Tian's method

* ==============================================================================
* stab_servo.sp    loop gain of the coil DC servo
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
* Coil model, field held
* ------------------------------------------------------------------------------

Vfield   field  0  dc 0
Gfield   0  emf  field  0  1m
Lfield   emf  0  32u
Ecoil    coil_a  coil_b  emf  0  1
Rcoilp   coil_a  coil_p  10k
Rcoiln   coil_b  coil_n  10k
Ccoilp   coil_p  0  0.5p
Ccoiln   coil_n  0  0.5p

* ------------------------------------------------------------------------------
* Coil path, V_OH broken between the plant and the servo's pins
* ------------------------------------------------------------------------------

* voh_* is the plant side (coil_gm output and C_AC), sv_* the servo side
Xgm      vdd  0  ib_gm     vcm  coil_p  coil_n  voh_p  voh_n  coil_gm
Xservo   vdd  0  ib_servo  vcm  sv_p  sv_n  vohb_p  vohb_n  rst  rst_b  coil_servo
Xcomb    vdd  0  ib_comb   vcm  mid  mid  voh_p  voh_n  out_p  out_n  combiner

XRsp     vohb_p  mid  0  rhigh w=0.5u l=772u
XRsn     vohb_n  mid  0  rhigh w=0.5u l=772u
Clp      out_p  0  10p
Cln      out_n  0  10p
XRload   out_p  out_n  0  rppd w=0.5u l=98.5u

Vtp      sv_p  voh_p  dc 0 ac 0
Vtn      sv_n  voh_n  dc 0 ac 0

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

* With settle low the integrator's input hangs on its GOhm element alone. A
* DC-only hold to the element's other end fixes its level, and through 1e12 H
* it is open from a fraction of a hertz up. gmin is 1e-15 because 1e-12 S
* would pull the pseudo-resistor node by volts.
Rhold    xservo.vgi  hold  100meg noisy=0
Lhold    hold  xservo.tap_p  1e12
.options gmin=1e-15

* Newton does not find this point from ngspice's own start at -40 C, so every
* node of the blocks is seeded from the end of the settle run. The seeds are
* numbered in the order of the list in the control section.
.include $ROOT/benches/models/coil_path_seeds.spice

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
echo "note: hold $&hold_fa fA, V_OH $&offset_mv mV apart about $&common_v V, $&moved_mv mV from the settle run"

* Every servo path senses and drives V_OH at the same pins, so the servo is a
* one-port there and the current injection of Tian's method returns exactly
* the inverse of the voltage injection (the double-injection formula gives 0).
* The voltage injection alone is then the exact loop gain, the servo's
* admittance over that of the plant (coil_gm output and C_AC).

* differential
alter @vtp[acmag] = 0.5
alter @vtn[acmag] = 0.5
alter @vtn[acphase] = 180
ac dec 20 0.01 1g
let t_dm = -(v(voh_p) - v(voh_n)) / (v(sv_p) - v(sv_n))
wrdata loop.txt t_dm

* common mode
alter @vtn[acphase] = 0
ac dec 20 0.01 1g
let t_cm = -(v(voh_p) + v(voh_n)) / (v(sv_p) + v(sv_n))
wrdata loop_cm.txt t_cm
.endc

.end
