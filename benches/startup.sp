* ==============================================================================
* startup.sp    bias and Hall bias start-up on a 10 us supply ramp
* ==============================================================================

Vdd   vdd  0  pwl(0 0 10u {vdd})
Xbias vdd  0  vcm ib_hall ib_ccia ib_inv ib_ripple ib_gm ib_servo ib_comb bias

* one output measured, the others on their usual diode loads
Vmb   ib_ccia ccia_load 0
XLd1  ccia_load ccia_load 0 0 sg13_hv_nmos w=4u l=2u
XLd2  ib_inv    ib_inv    0 0 sg13_hv_nmos w=4u l=2u
XLd3  ib_ripple ib_ripple 0 0 sg13_hv_nmos w=4u l=2u
XLd4  ib_gm     ib_gm     0 0 sg13_hv_nmos w=4u l=2u
XLd5  ib_servo  ib_servo  0 0 sg13_hv_nmos w=4u l=2u
XLd6  ib_comb   ib_comb   0 0 sg13_hv_nmos w=4u l=2u

* Hall bias at the nominal code 64 into a 2 kOhm plate stand-in
Xhall vdd 0 ib_hall 0 0 0 0 0 0 vdd ihall hall_bias
Vmh   ihall plate 0
XRpl  plate 0 0 rppd w=10u l=77u

.control
set num_threads=1
tran 20n 100u
wrdata startup.txt i(Vmb) i(Vmh)
.endc

.end
