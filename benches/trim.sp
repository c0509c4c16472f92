* ==============================================================================
* trim.sp    Hall bias current over the 128 trim codes
* ==============================================================================

Vdd   vdd  0  {vdd}
Xbias vdd  0  vcm ib_hall ib_ccia ib_inv ib_ripple ib_gm ib_servo ib_comb bias
XLd1  ib_ccia   ib_ccia   0 0 sg13_hv_nmos w=4u l=2u
XLd2  ib_inv    ib_inv    0 0 sg13_hv_nmos w=4u l=2u
XLd3  ib_ripple ib_ripple 0 0 sg13_hv_nmos w=4u l=2u
XLd4  ib_gm     ib_gm     0 0 sg13_hv_nmos w=4u l=2u
XLd5  ib_servo  ib_servo  0 0 sg13_hv_nmos w=4u l=2u
XLd6  ib_comb   ib_comb   0 0 sg13_hv_nmos w=4u l=2u

* static trim pins, one bit each of the swept code
Vcode code 0 0
Bt0   t0 0 V = {vdd} * (floor((floor(v(code) + 0.5)) / 1) - 2 * floor((floor(v(code) + 0.5)) / 2))
Bt1   t1 0 V = {vdd} * (floor((floor(v(code) + 0.5)) / 2) - 2 * floor((floor(v(code) + 0.5)) / 4))
Bt2   t2 0 V = {vdd} * (floor((floor(v(code) + 0.5)) / 4) - 2 * floor((floor(v(code) + 0.5)) / 8))
Bt3   t3 0 V = {vdd} * (floor((floor(v(code) + 0.5)) / 8) - 2 * floor((floor(v(code) + 0.5)) / 16))
Bt4   t4 0 V = {vdd} * (floor((floor(v(code) + 0.5)) / 16) - 2 * floor((floor(v(code) + 0.5)) / 32))
Bt5   t5 0 V = {vdd} * (floor((floor(v(code) + 0.5)) / 32) - 2 * floor((floor(v(code) + 0.5)) / 64))
Bt6   t6 0 V = {vdd} * (floor((floor(v(code) + 0.5)) / 64) - 2 * floor((floor(v(code) + 0.5)) / 128))
Xhall vdd 0 ib_hall t0 t1 t2 t3 t4 t5 t6 ihall hall_bias

* plate stand-in, 2 kOhm as seen in either spinning phase, and a bias switch
Vmeas ihall plate 0
XRpl  plate sw  0 rppd w=10u l=77u
XMsw  sw  vdd 0 0 sg13_hv_nmos w=40u l=0.45u ng=8

.control
set num_threads=1
dc Vcode 0 127 1
wrdata trim.txt i(Vmeas)
.endc

.end
