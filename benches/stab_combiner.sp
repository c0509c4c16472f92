stab_combiner: loop gains of the transimpedance combiner by Tian's method

* ==============================================================================
* stab_combiner.sp    loop gains of the transimpedance combiner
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

* settle low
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
* Combiner with its surroundings and load
* ------------------------------------------------------------------------------

Xgm      vdd  0  ib_gm     vcm  coil_p  coil_n  voh_p  voh_n  coil_gm
Xservo   vdd  0  ib_servo  vcm  voh_p  voh_n  vohb_p  vohb_n  rst  rst_b  coil_servo
Xdut     vdd  0  ib_comb   vcm  mid  mid  voh_p  voh_n  out_p  out_n  combiner

XRsp     vohb_p  mid  0  rhigh w=0.5u l=772u
XRsn     vohb_n  mid  0  rhigh w=0.5u l=772u

* 10 pF per side and 50 kOhm differential
Clp      out_p  0  10p
Cln      out_n  0  10p
XRload   out_p  out_n  0  rppd w=0.5u l=98.5u

* ------------------------------------------------------------------------------
* Tian probes across the gate stoppers of the input pair and the CMFB pair
* ------------------------------------------------------------------------------

Vtp      xdut.gin_p  xdut.vg_p  dc 0 ac 0
Vtn      xdut.gin_n  xdut.vg_n  dc 0 ac 0
Itp      0  xdut.vg_p  dc 0 ac 0
Itn      0  xdut.vg_n  dc 0 ac 0
Vtc      xdut.cin  xdut.cms  dc 0 ac 0
Itc      0  xdut.cms  dc 0 ac 0

.control
set num_threads=1

* The gate stoppers are lengthened to about 130 GOhm, which opens them; the
* probes above then carry the loops.
alter @n.xdut.xrgp.nr1[l] = 1000
alter @n.xdut.xrgn.nr1[l] = 1000
alter @n.xdut.xrgc.nr1[l] = 1000

* The servo integrator leaves the DC problem ill-conditioned with settle low,
* so the operating point comes from a transient ramp long enough for every
* other loop to settle.
optran 0 0 0 1u 1m 0

* differential, voltage then current
alter @vtp[acmag] = 0.5
alter @vtn[acmag] = 0.5
alter @vtn[acphase] = 180
ac dec 20 10 1g
let tv = -(v(xdut.vg_p) - v(xdut.vg_n)) / (v(xdut.gin_p) - v(xdut.gin_n))
alter @vtp[acmag] = 0
alter @vtn[acmag] = 0
alter @itp[acmag] = 0.5
alter @itn[acmag] = 0.5
alter @itn[acphase] = 180
ac dec 20 10 1g
let ild = i(vtn) - i(vtp)
let ti = -(ild - 1) / ild
let t_dm = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
wrdata loop_dm.txt t_dm

* common mode, through the CMFB amplifier, voltage then current
alter @itp[acmag] = 0
alter @itn[acmag] = 0
alter @vtc[acmag] = 1
ac dec 20 10 1g
let tv = -v(xdut.cms) / v(xdut.cin)
alter @vtc[acmag] = 0
alter @itc[acmag] = 1
ac dec 20 10 1g
let ild = -i(vtc)
let ti = -(ild - 1) / ild
let t_cm = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
wrdata loop_cm.txt t_cm
.endc

.end
