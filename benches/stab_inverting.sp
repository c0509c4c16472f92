stab_inverting: loop gain of the gain-of-20 stage by Tian's method

* ==============================================================================
* stab_inverting.sp    loop gain of the gain-of-20 stage
* ==============================================================================

.options reltol=1e-4 method=gear

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

Vdd      vdd  0    {vdd}
Xbias    vdd  0    vcm  ib_hall ib_ccia ib_inv ib_ripple ib_gm ib_servo ib_comb bias
XMth     ib_hall   ib_hall   0  0  sg13_hv_nmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMtc     ib_ccia   ib_ccia   0  0  sg13_hv_nmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMtr     ib_ripple ib_ripple 0  0  sg13_hv_nmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMtg     ib_gm     ib_gm     0  0  sg13_hv_nmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMts     ib_servo  ib_servo  0  0  sg13_hv_nmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMtm     ib_comb   ib_comb   0  0  sg13_hv_nmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u

* ------------------------------------------------------------------------------
* Phases
* ------------------------------------------------------------------------------

* The demodulator is held in phase 1. The stage gets d1 and d1_b both high,
* which leaves its input chopper closed through the nmos halves and opens the
* pmos-only inner chopper, where the probes below close both loops.
Vdm1     dm1   0  {vdd}
Vdm1b    dm1b  0  0
Vdm2     dm2   0  0
Vdm2b    dm2b  0  {vdd}
Vch1     ch1   0  {vdd}
Vch1b    ch1b  0  {vdd}
Vch2     ch2   0  0
Vch2b    ch2b  0  {vdd}

* ------------------------------------------------------------------------------
* Source and loads
* ------------------------------------------------------------------------------

* low-impedance source at mid-supply for the amplifier output and the
* virtual grounds of the combiner and the ripple integrator
Vmid     mid   0  {vdd/2}
Xdem     mid   mid  dem_p  dem_n  dm1  dm1b  dm2  dm2b  demodulator

Xdut     vdd  0  ib_inv  vcm  dem_p  dem_n  sum_p  sum_n  out_p  out_n  ch1  ch1b  ch2  ch2b  inverting_stage

* ripple-loop Rc 1 MOhm at the summing nodes
XRcp     sum_p  mid  0  rhigh w=0.5u l=308.8u
XRcn     sum_n  mid  0  rhigh w=0.5u l=308.8u
* R_L 4 MOhm rppd and Rs 10 MOhm rhigh at the outputs
XRLp     out_p  mid  0  rppd  w=0.5u l=7623u
XRLn     out_n  mid  0  rppd  w=0.5u l=7623u
XRsp     out_p  mid  0  rhigh w=0.5u l=3088u
XRsn     out_n  mid  0  rhigh w=0.5u l=3088u
XCwp     out_p  0  cparasitic c=100f
XCwn     out_n  0  cparasitic c=100f

* ------------------------------------------------------------------------------
* Tian probes in place of the straight inner-chopper switches
* ------------------------------------------------------------------------------

Vtp      xdut.second_p  xdut.first_p  dc 0 ac 0
Vtn      xdut.second_n  xdut.first_n  dc 0 ac 0
Itp      0  xdut.first_p  dc 0 ac 0
Itn      0  xdut.first_n  dc 0 ac 0

.control
set num_threads=1
op

* differential, voltage then current
alter @vtp[acmag] = 0.5
alter @vtn[acmag] = 0.5
alter @vtn[acphase] = 180
ac dec 20 1 1g
let tv = -(v(xdut.first_p) - v(xdut.first_n)) / (v(xdut.second_p) - v(xdut.second_n))
alter @vtp[acmag] = 0
alter @vtn[acmag] = 0
alter @itp[acmag] = 0.5
alter @itn[acmag] = 0.5
alter @itn[acphase] = 180
ac dec 20 1 1g
let ild = i(vtn) - i(vtp)
let ti = -(ild - 1) / ild
let t_dm = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
wrdata loop_dm.txt t_dm

* common mode, voltage then current
alter @itp[acmag] = 0
alter @itn[acmag] = 0
alter @itn[acphase] = 0
alter @vtp[acmag] = 1
alter @vtn[acmag] = 1
alter @vtn[acphase] = 0
ac dec 20 1 1g
let tv = -(v(xdut.first_p) + v(xdut.first_n)) / (v(xdut.second_p) + v(xdut.second_n))
alter @vtp[acmag] = 0
alter @vtn[acmag] = 0
alter @itp[acmag] = 1
alter @itn[acmag] = 1
ac dec 20 1 1g
let ild = -i(vtp) - i(vtn)
let ti = -(ild - 2) / ild
let t_cm = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
wrdata loop_cm.txt t_cm
.endc

.end
