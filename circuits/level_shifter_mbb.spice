* ==============================================================================
* level_shifter_mbb.spice    level shifter, make-before-break phase pair
* ==============================================================================

.subckt level_shifter_mbb vdd vss vddl in o1 o2

XLs   vdd vss vddl in a a_b level_shifter

* ------------------------------------------------------------------------------
* Delay line, about 8 ns
* ------------------------------------------------------------------------------

* long channels set the delay; both outputs are delayed copies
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

* o1 = a or a delayed, o2 = a_b or a_b delayed, so each rises at once and falls late
XMg1pa g1   a    vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.6u pd=8.6u
XMg1pb o1_b a_d  g1  vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.6u pd=8.6u
XMg1na o1_b a    vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.6u pd=2.6u
XMg1nb o1_b a_d  vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.6u pd=2.6u
XMg2pa g2   a_b  vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.6u pd=8.6u
XMg2pb o2_b a_bd g2  vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.6u pd=8.6u
XMg2na o2_b a_b  vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.6u pd=2.6u
XMg2nb o2_b a_bd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.6u pd=2.6u

* drivers for the bias switch gates, up to 1 pF
XMo1p o1 o1_b vdd vdd sg13_hv_pmos w=12u l=0.45u ng=3 as=2.6p ad=2.3p ps=18u pd=15u
XMo1n o1 o1_b vss vss sg13_hv_nmos w=6u  l=0.45u ng=2 as=1.3p ad=0.87p ps=9.2u pd=6.9u
XMo2p o2 o2_b vdd vdd sg13_hv_pmos w=12u l=0.45u ng=3 as=2.6p ad=2.3p ps=18u pd=15u
XMo2n o2 o2_b vss vss sg13_hv_nmos w=6u  l=0.45u ng=2 as=1.3p ad=0.87p ps=9.2u pd=6.9u

.ends level_shifter_mbb
