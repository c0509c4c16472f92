* ==============================================================================
* bias.spice    constant-gm bias, start-up and vcm reference
* ==============================================================================

.subckt bias vdd vss vcm ib_hall ib_ccia ib_inv ib_ripple ib_gm ib_servo ib_comb

* ------------------------------------------------------------------------------
* Constant-gm core, 10 uA a branch
* ------------------------------------------------------------------------------

* K = 4, gm = 1/Rb with Rb of about 14 kOhm, long L for mirror accuracy
XM1   nb   nb   vss  vss  sg13_hv_nmos w=4u  l=2u ng=1 as=1.16p ad=1.16p ps=8.6u pd=8.6u
XM2   pb   nb   ns   vss  sg13_hv_nmos w=16u l=2u ng=2 as=2.32p ad=2.32p ps=20u pd=20u
XRb   ns   vss  vss  rppd w=1u l=54u
XM3   nb   pb   vdd  vdd  sg13_hv_pmos w=8u  l=2u ng=1 as=2.32p ad=2.32p ps=16.6u pd=16.6u
XM4   pb   pb   vdd  vdd  sg13_hv_pmos w=8u  l=2u ng=1 as=2.32p ad=2.32p ps=16.6u pd=16.6u

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* weak pull-up of about 1 uA keeps the kick on until nb rises
XMsp  kick vss  vdd  vdd  sg13_hv_pmos w=0.5u l=30u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMsn  kick nb   vss  vss  sg13_hv_nmos w=2u  l=1u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u
XMsk  pb   kick nb   vss  sg13_hv_nmos w=1u  l=1u ng=1 as=0.29p ad=0.29p ps=2.6u pd=2.6u

* ------------------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------------------

* quarter-size diode puts pcas about 1.3 V below vdd
XMcd  pcas pcas vdd  vdd  sg13_hv_pmos w=2u  l=2u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u
XMcn  pcas nb   vss  vss  sg13_hv_nmos w=4u  l=2u ng=1 as=1.16p ad=1.16p ps=8.6u pd=8.6u

* ------------------------------------------------------------------------------
* Outputs, 10 uA each
* ------------------------------------------------------------------------------

XMo1  m1   pb   vdd  vdd  sg13_hv_pmos w=8u  l=2u ng=1 as=2.32p ad=2.32p ps=16.6u pd=16.6u
XMc1  ib_hall   pcas m1 vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.6u pd=16.6u
XMo2  m2   pb   vdd  vdd  sg13_hv_pmos w=8u  l=2u ng=1 as=2.32p ad=2.32p ps=16.6u pd=16.6u
XMc2  ib_ccia   pcas m2 vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.6u pd=16.6u
XMo3  m3   pb   vdd  vdd  sg13_hv_pmos w=8u  l=2u ng=1 as=2.32p ad=2.32p ps=16.6u pd=16.6u
XMc3  ib_inv    pcas m3 vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.6u pd=16.6u
XMo4  m4   pb   vdd  vdd  sg13_hv_pmos w=8u  l=2u ng=1 as=2.32p ad=2.32p ps=16.6u pd=16.6u
XMc4  ib_ripple pcas m4 vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.6u pd=16.6u
XMo5  m5   pb   vdd  vdd  sg13_hv_pmos w=8u  l=2u ng=1 as=2.32p ad=2.32p ps=16.6u pd=16.6u
XMc5  ib_gm     pcas m5 vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.6u pd=16.6u
XMo6  m6   pb   vdd  vdd  sg13_hv_pmos w=8u  l=2u ng=1 as=2.32p ad=2.32p ps=16.6u pd=16.6u
XMc6  ib_servo  pcas m6 vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.6u pd=16.6u
XMo7  m7   pb   vdd  vdd  sg13_hv_pmos w=8u  l=2u ng=1 as=2.32p ad=2.32p ps=16.6u pd=16.6u
XMc7  ib_comb   pcas m7 vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.6u pd=16.6u

* ------------------------------------------------------------------------------
* vcm reference
* ------------------------------------------------------------------------------

* 2 x 500 kOhm rhigh, 1.7 uA
XRv1  vdd  vcm  vss  rhigh w=1u l=353u
XRv2  vcm  vss  vss  rhigh w=1u l=353u
* decoupling, corner near 64 kHz against the 250 kOhm source
XCv   vcm  vss  cap_cmim w=82u l=82u

.ends bias
