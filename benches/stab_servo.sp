stab_servo: loop gain of the coil DC servo by Tian's method

* ==============================================================================
* stab_servo.sp    loop gain of the coil DC servo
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

.control
set num_threads=1

* The servo integrator leaves the DC problem ill-conditioned with settle low,
* so the operating point comes from a transient ramp long enough for every
* other loop to settle.
optran 0 0 0 1u 1m 0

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
