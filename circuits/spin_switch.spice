* ==============================================================================
* spin_switch.spice    two-phase spinning-current switch matrix
* ==============================================================================

.subckt spin_switch vss ihall hall_a hall_b hall_c hall_d b1 b2 s1 s2 out_p out_n

* ------------------------------------------------------------------------------
* Bias switches
* ------------------------------------------------------------------------------

* phase 1, a to c
* about 26 Ohm at 1.3 V source and 3.3 V gate, 13 mV in series with the 2 kOhm plate
XMba   ihall  b1     hall_a vss  sg13_hv_nmos w=100u   l=0.45u   ng=10 as=29p ad=29p ps=200.6u pd=200.6u
* source at vss, full gate drive
XMbc   hall_c b1     vss    vss  sg13_hv_nmos w=40u    l=0.45u   ng=4  as=11.6p ad=11.6p ps=80.58u pd=80.58u

* phase 2, b to d
XMbb   ihall  b2     hall_b vss  sg13_hv_nmos w=100u   l=0.45u   ng=10 as=29p ad=29p ps=200.6u pd=200.6u
XMbd   hall_d b2     vss    vss  sg13_hv_nmos w=40u    l=0.45u   ng=4  as=11.6p ad=11.6p ps=80.58u pd=80.58u

* ------------------------------------------------------------------------------
* Sense switches
* ------------------------------------------------------------------------------

* About 170 Ohm each at 0.5 V, 2.4 nV/rtHz for the pair against the plate's 5.8.
* All four are the same size and each output carries one switch of each phase,
* so the channel charge lands on both outputs alike and stays common mode.
XMsb   out_p  s1     hall_b vss  sg13_hv_nmos w=10u    l=0.45u   ng=2  as=2.9p ad=2.9p ps=20.58u pd=20.58u
XMsd   out_n  s1     hall_d vss  sg13_hv_nmos w=10u    l=0.45u   ng=2  as=2.9p ad=2.9p ps=20.58u pd=20.58u
XMsa   out_p  s2     hall_a vss  sg13_hv_nmos w=10u    l=0.45u   ng=2  as=2.9p ad=2.9p ps=20.58u pd=20.58u
XMsc   out_n  s2     hall_c vss  sg13_hv_nmos w=10u    l=0.45u   ng=2  as=2.9p ad=2.9p ps=20.58u pd=20.58u

.ends spin_switch
