* ==============================================================================
* level_shifter_bbm.spice    level shifter, break-before-make phase pairs
* ==============================================================================

.subckt level_shifter_bbm vdd vss vddl in o1 o1_b o2 o2_b

XLs   vdd vss vddl in a a_b level_shifter

* ------------------------------------------------------------------------------
* Delay line, about 5 ns
* ------------------------------------------------------------------------------

* the demodulator's loops are open for this gap only, so keep it short
XMd1p d1  a   vdd vdd sg13_hv_pmos w=1u l=5u ng=1 as=0.29p ad=0.29p ps=2.6u pd=2.6u
XMd1n d1  a   vss vss sg13_hv_nmos w=0.5u l=5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMd2p a_d d1  vdd vdd sg13_hv_pmos w=1u l=5u ng=1 as=0.29p ad=0.29p ps=2.6u pd=2.6u
XMd2n a_d d1  vss vss sg13_hv_nmos w=0.5u l=5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMd3p d3  a_b vdd vdd sg13_hv_pmos w=1u l=5u ng=1 as=0.29p ad=0.29p ps=2.6u pd=2.6u
XMd3n d3  a_b vss vss sg13_hv_nmos w=0.5u l=5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMd4p a_bd d3 vdd vdd sg13_hv_pmos w=1u l=5u ng=1 as=0.29p ad=0.29p ps=2.6u pd=2.6u
XMd4n a_bd d3 vss vss sg13_hv_nmos w=0.5u l=5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* ------------------------------------------------------------------------------
* Phase gates
* ------------------------------------------------------------------------------

* o1 = a and a delayed, o2 = a_b and a_b delayed, so each rises late and falls at once
XMg1pa n1 a   vdd  vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u
XMg1pb n1 a_d vdd  vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u
XMg1na n1 a   g1   vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u
XMg1nb g1 a_d vss  vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u
XMg2pa n2 a_b  vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u
XMg2pb n2 a_bd vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u
XMg2na n2 a_b  g2  vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u
XMg2nb g2 a_bd vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u

* ------------------------------------------------------------------------------
* Drivers
* ------------------------------------------------------------------------------

* n1 is the complement of o1, so o1 takes one inverter and o1_b two; the pair
* crosses near mid-rail, sized for 0.5 pF of transmission gates
XMo1p  o1   n1  vdd vdd sg13_hv_pmos w=8u l=0.45u ng=2 as=1.74p ad=1.16p ps=12.2u pd=8.6u
XMo1n  o1   n1  vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.6u pd=8.6u
XMb1p  n1b  n1  vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.6u pd=8.6u
XMb1n  n1b  n1  vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u
XMo1bp o1_b n1b vdd vdd sg13_hv_pmos w=8u l=0.45u ng=2 as=1.74p ad=1.16p ps=12.2u pd=8.6u
XMo1bn o1_b n1b vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.6u pd=8.6u
XMo2p  o2   n2  vdd vdd sg13_hv_pmos w=8u l=0.45u ng=2 as=1.74p ad=1.16p ps=12.2u pd=8.6u
XMo2n  o2   n2  vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.6u pd=8.6u
XMb2p  n2b  n2  vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.6u pd=8.6u
XMb2n  n2b  n2  vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u
XMo2bp o2_b n2b vdd vdd sg13_hv_pmos w=8u l=0.45u ng=2 as=1.74p ad=1.16p ps=12.2u pd=8.6u
XMo2bn o2_b n2b vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.6u pd=8.6u

.ends level_shifter_bbm
