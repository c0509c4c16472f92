stab_ccia: loop gain of the capacitively coupled stage by Tian's method
* ==============================================================================
* stab_ccia.sp    ccia loop gain, settle low and high
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

Vdd    vdd    0      {vdd}
Xbias  vdd 0 vcm ib_hall ib_ccia ib_inv ib_ripple ib_gm ib_servo ib_comb bias

* unused bias outputs
XMt1   ib_inv    ib_inv    0 0 sg13_hv_nmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMt2   ib_ripple ib_ripple 0 0 sg13_hv_nmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMt3   ib_gm     ib_gm     0 0 sg13_hv_nmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMt4   ib_servo  ib_servo  0 0 sg13_hv_nmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMt5   ib_comb   ib_comb   0 0 sg13_hv_nmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u

* ------------------------------------------------------------------------------
* Hall plate stand-in at 0.5 mA
* ------------------------------------------------------------------------------

* mirror of ib_hall up to 0.5 mA in the structure of the bias outputs
XMh1   ib_hall   ib_hall   0   0   sg13_hv_nmos w=4u   l=2u as=1.16p ad=1.16p ps=8.58u  pd=8.58u
XMh2   hp        ib_hall   0   0   sg13_hv_nmos w=4u   l=2u as=1.16p ad=1.16p ps=8.58u  pd=8.58u
XMh3   hp        hp        vdd vdd sg13_hv_pmos w=8u   l=2u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMh4   ihall     hp        vdd vdd sg13_hv_pmos w=400u l=2u ng=50 as=116p ad=116p ps=800.6u pd=800.6u

* four 2 kOhm arms
XRab   hall_a    hall_b    0   rppd w=2u l=15.2u
XRbc   hall_b    hall_c    0   rppd w=2u l=15.2u
XRcd   hall_c    hall_d    0   rppd w=2u l=15.2u
XRda   hall_d    hall_a    0   rppd w=2u l=15.2u

* phase 1 held
Xsw    0 ihall hall_a hall_b hall_c hall_d vdd 0 vdd 0 in_p in_n spin_switch

* ------------------------------------------------------------------------------
* Device under test and load
* ------------------------------------------------------------------------------

Xd     vdd 0 ib_ccia vcm in_p in_n out_p out_n rst rst_b 0 vdd ccia
.param settle = 0
Vrst   rst    0      {settle*vdd}
Vrstb  rst_b  0      {(1-settle)*vdd}

* inverting_stage input: 50 kOhm into its virtual ground, wire and switch load
XRlp   out_p  vgnd   0   rppd w=1u l=191u
XRln   out_n  vgnd   0   rppd w=1u l=191u
XClp   out_p  0      cparasitic c=100f
XCln   out_n  0      cparasitic c=100f
Vgnd   vgnd   0      {vdd/2}

* ------------------------------------------------------------------------------
* Loop probes
* ------------------------------------------------------------------------------

* Both loops are broken at the output strap inside the cell (xd.ap to out_p).
* A floating current v/R across the strap stands for a voltage v in series with
* it, and a shunt current into xd.ap gives the current injection.
Ivp    xd.ap  out_p  dc 0 ac 0
Ivn    xd.an  out_n  dc 0 ac 0
Iip    0      xd.ap  dc 0 ac 0
Iin    0      xd.an  dc 0 ac 0

* replica of the strap gives its impedance
XRref  rr1    rr2    0   rppd w=4u l=0.5u
Vr1    rr1    0      dc {vdd/2} ac 1
Vr2    rr2    0      dc {vdd/2}

* ------------------------------------------------------------------------------
* Operating-point seeds
* ------------------------------------------------------------------------------

* With settle low the virtual grounds hang on the pseudo-resistors alone, and
* Newton from zero does not find the operating point. Seeding it near the
* settled one does.
.nodeset v(xd.tail)={vdd/2-0.82} v(xd.pb)={vdd-1.08} v(xd.pcas)={vdd-1.5} v(xd.vcn)={vdd/2+0.8}
.nodeset v(xd.np)={vdd/2-0.18} v(xd.nn)={vdd/2-0.18} v(xd.vgp)={vdd/2} v(xd.vgn)={vdd/2}
.nodeset v(xd.x1p)={vdd-0.86} v(xd.x1n)={vdd-0.86} v(xd.lp)={vdd-0.49} v(xd.ln)={vdd-0.49}
.nodeset v(xd.pl)={vdd-1.09} v(xd.pr)={vdd-1.09} v(xd.ap)={vdd/2} v(xd.an)={vdd/2}
.nodeset v(out_p)={vdd/2} v(out_n)={vdd/2} v(xd.cm)={vdd/2} v(xd.ct)={vdd/2-1.02}
.nodeset v(xd.vpr)={vdd/2-0.42} v(xd.mrp)={vdd/2} v(xd.mrn)={vdd/2} v(xd.vpf)={vdd}

* From the seeds, Newton takes a few hundred iterations to settle the
* pseudo-resistor nodes. With the default limit of 100 ngspice falls back to a
* pseudo-transient whose end is not the operating point.
.options reltol=1e-4 method=gear itl1=1000

.control
set num_threads=1

foreach state 0 1
  alterparam settle=$state
  reset

  * differential, voltage injection
  alter ivp acmag=1e-3
  alter ivn acmag=-1e-3
  ac dec 20 1e-4 1g
  set pdv = $curplot
  let z = 1/i(vr2)
  let va = (v(xd.ap)-v(xd.an))/2
  let tv = -va/(va+1e-3*z)
  alter ivp acmag=0
  alter ivn acmag=0

  * differential, current injection
  alter iip acmag=1
  alter iin acmag=-1
  ac dec 20 1e-4 1g
  set pdi = $curplot
  let z = 1/i(vr2)
  let iload = ((v(xd.ap)-v(out_p))-(v(xd.an)-v(out_n)))/(2*z)
  let ti = (1-iload)/iload
  alter iip acmag=0
  alter iin acmag=0

  * common mode, voltage injection
  alter ivp acmag=1e-3
  alter ivn acmag=1e-3
  ac dec 20 1e-4 1g
  set pcv = $curplot
  let z = 1/i(vr2)
  let va = (v(xd.ap)+v(xd.an))/2
  let tv = -va/(va+1e-3*z)
  alter ivp acmag=0
  alter ivn acmag=0

  * common mode, current injection
  alter iip acmag=1
  alter iin acmag=1
  ac dec 20 1e-4 1g
  set pci = $curplot
  let z = 1/i(vr2)
  let iload = ((v(xd.ap)-v(out_p))+(v(xd.an)-v(out_n)))/(2*z)
  let ti = (1-iload)/iload
  alter iip acmag=0
  alter iin acmag=0

  let t_dm = ({$pdv}.tv*{$pdi}.ti-1)/({$pdv}.tv+{$pdi}.ti+2)
  let t_cm = ({$pcv}.tv*{$pci}.ti-1)/({$pcv}.tv+{$pci}.ti+2)
  if $state eq 0
    wrdata loop_dm.txt t_dm
    wrdata loop_cm.txt t_cm
  else
    wrdata loop_dm_reset.txt t_dm
    wrdata loop_cm_reset.txt t_cm
  end
end
.endc

.end
