servo: high-pass corner of the coil path's V_OH per unit field

* ==============================================================================
* servo.sp    high-pass corner of V_OH against the field
* ==============================================================================

.options reltol=1e-4 method=gear

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

Vdd      vdd  0    {vdd}
Xbias    vdd  0    vcm  ib_hall ib_ccia ib_inv ib_ripple ib_gm ib_servo ib_comb bias
XMth     ib_hall   ib_hall   0  0  sg13_hv_nmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMtc     ib_ccia   ib_ccia   0  0  sg13_hv_nmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMti     ib_inv    ib_inv    0  0  sg13_hv_nmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMtr     ib_ripple ib_ripple 0  0  sg13_hv_nmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u

* low-impedance mid-supply for the inverting_stage outputs at hall_* and the
* ripple integrator's virtual ground
Vmid     mid    0  {vdd/2}

* settle low, the servo in normal operation
Vrst     rst    0  0
Vrstb    rst_b  0  {vdd}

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

.control
set num_threads=1

op
let hold_fa = i(lhold) * 1e15
echo "note: the DC hold on the servo integrator's input carries $&hold_fa fA"
let voh_offset = v(voh_p) - v(voh_n)
let voh_common = (v(voh_p) + v(voh_n)) / 2
echo "note: V_OH operating point $&voh_offset V differential, $&voh_common V common"

ac dec 20 0.1 100k
let h = v(voh_p) - v(voh_n)
wrdata highpass.txt h
.endc

.end
