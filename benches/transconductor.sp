transconductor: upper -3 dB point of coil_gm with its real load

* ==============================================================================
* transconductor.sp    bandwidth of coil_gm into C_AC and the combiner
* ==============================================================================

.include circuits/bias.spice
.include circuits/coil_servo.spice
.include circuits/combiner.spice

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

* stands in for the inverting_stage outputs at the combiner's Hall inputs
Vmid     mid    0  {vdd/2}

* settle high: the servo is a fast PI loop and every node has a DC path
Vrst     rst    0  {vdd}
Vrstb    rst_b  0  0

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
* crossed into the combiner as in the channel
Xcomb    vdd  0  ib_comb   vcm  mid  mid  voh_n  voh_p  out_p  out_n  combiner

* Rs' 2.5 MOhm into the ripple integrator's virtual ground
XRsp     vohb_p  mid  0  rhigh w=0.5u l=772u
XRsn     vohb_n  mid  0  rhigh w=0.5u l=772u

* next stage: 10 pF per side and 50 kOhm differential
Clp      out_p  0  10p
Cln      out_n  0  10p
XRload   out_p  out_n  0  rppd w=0.5u l=98.5u

* ------------------------------------------------------------------------------
* Operating point and sweep
* ------------------------------------------------------------------------------

* At -40 C Newton finds no operating point from ngspice's own start, so the
* bench script seeds it with nodesets from a settle transient of this netlist.
.control
set num_threads=1

op
let voh_p_mv = (v(voh_p) - v(vcm)) * 1000
let voh_n_mv = (v(voh_n) - v(vcm)) * 1000
print voh_p_mv voh_n_mv > voh.txt

* The transconductor's output current is read as the voltage across C_AC,
* from V_OH to the combiner's virtual ground, on each side.
ac dec 40 10k 1g
let h = (v(voh_p) - v(xcomb.vg_n)) - (v(voh_n) - v(xcomb.vg_p))
wrdata response.txt h
.endc

.end
