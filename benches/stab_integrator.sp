stab_integrator: loop gain of the whole ripple loop by Tian's method

* ==============================================================================
* stab_integrator.sp    loop gain of the ripple-reduction loop
* ==============================================================================

.options reltol=1e-4 method=gear

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

Vdd      vdd  0    {vdd}
Xbias    vdd  0    vcm  ib_hall ib_ccia ib_inv ib_ripple ib_gm ib_servo ib_comb bias
XMth     ib_hall   ib_hall   0  0  sg13_hv_nmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMtc     ib_ccia   ib_ccia   0  0  sg13_hv_nmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMtg     ib_gm     ib_gm     0  0  sg13_hv_nmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMts     ib_servo  ib_servo  0  0  sg13_hv_nmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMtm     ib_comb   ib_comb   0  0  sg13_hv_nmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u

* ------------------------------------------------------------------------------
* Phases
* ------------------------------------------------------------------------------

* Everything is held in phase 1 with the integrator input closed (r1 high),
* except the ripple loop's output chopper, which is held open so that the
* probes below take the place of its straight switches.
Vd1      d1    0  {vdd}
Vd1b     d1b   0  0
Vd2      d2    0  0
Vd2b     d2b   0  {vdd}
Vr1      r1    0  {vdd}
Vr1b     r1b   0  0
Vr2      r2    0  0
Vr2b     r2b   0  {vdd}
Vopen    open  0  0
Vopenb   openb 0  {vdd}

* ripple loop mode, set by the control section
.param fast=0
Vfast    f     0  {fast*vdd}
Vfastb   fb    0  {(1-fast)*vdd}

* ------------------------------------------------------------------------------
* Hall back end
* ------------------------------------------------------------------------------

* low-impedance source at mid-supply for the amplifier output, the buffered
* V_OH copies and the combiner's virtual ground
Vmid     mid   0  {vdd/2}
Xdem     mid   mid  dem_p  dem_n  d1  d1b  d2  d2b  demodulator

Xinv     vdd  0  ib_inv  vcm  dem_p  dem_n  sum_p  sum_n  out_p  out_n  d1  d1b  d2  d2b  inverting_stage
XRLp     out_p  mid  0  rppd  w=0.5u l=7623u
XRLn     out_n  mid  0  rppd  w=0.5u l=7623u

Xdut     vdd  0  ib_ripple  vcm  out_p  out_n  mid  mid  sum_p  sum_n  r1  r1b  r2  r2b
+        open  openb  open  openb  f  fb  ripple_loop

* ------------------------------------------------------------------------------
* Tian probes in place of the straight output-chopper switches
* ------------------------------------------------------------------------------

Vtp      xdut.chop_p  xdut.int_n  dc 0 ac 0
Vtn      xdut.chop_n  xdut.int_p  dc 0 ac 0
Itp      0  xdut.int_n  dc 0 ac 0
Itn      0  xdut.int_p  dc 0 ac 0

.control
set num_threads=1

* slow mode to loop_*.txt, fast mode to loop_*_fast.txt
foreach mode 0 1
  alterparam fast = $mode
  reset
  if $mode = 1
    set tag = _fast
  else
    set tag = ""
  end
  op

  * differential, voltage then current
  alter @vtp[acmag] = 0.5
  alter @vtn[acmag] = 0.5
  alter @vtn[acphase] = 180
  ac dec 20 1 1g
  let tv = -(v(xdut.int_n) - v(xdut.int_p)) / (v(xdut.chop_p) - v(xdut.chop_n))
  set voltage = $curplot
  alter @vtp[acmag] = 0
  alter @vtn[acmag] = 0
  alter @itp[acmag] = 0.5
  alter @itn[acmag] = 0.5
  alter @itn[acphase] = 180
  ac dec 20 1 1g
  let ild = i(vtn) - i(vtp)
  let ti = -(ild - 1) / ild
  let t_dm = ({$voltage}.tv * ti - 1) / ({$voltage}.tv + ti + 2)
  wrdata loop_dm{$tag}.txt t_dm

  * common mode, voltage then current
  alter @itp[acmag] = 0
  alter @itn[acmag] = 0
  alter @itn[acphase] = 0
  alter @vtp[acmag] = 1
  alter @vtn[acmag] = 1
  alter @vtn[acphase] = 0
  ac dec 20 1 1g
  let tv = -(v(xdut.int_n) + v(xdut.int_p)) / (v(xdut.chop_p) + v(xdut.chop_n))
  set voltage = $curplot
  alter @vtp[acmag] = 0
  alter @vtn[acmag] = 0
  alter @itp[acmag] = 1
  alter @itn[acmag] = 1
  ac dec 20 1 1g
  let ild = -i(vtp) - i(vtn)
  let ti = -(ild - 2) / ild
  let t_cm = ({$voltage}.tv * ti - 1) / ({$voltage}.tv + ti + 2)
  wrdata loop_cm{$tag}.txt t_cm
end
.endc

.end
