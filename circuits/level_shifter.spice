* ==============================================================================
* level_shifter.spice    vddl to vdd level shifter, true and complement
* ==============================================================================

.subckt level_shifter vdd vss vddl in out out_b

* ------------------------------------------------------------------------------
* Input inverter at vddl
* ------------------------------------------------------------------------------

* thick-oxide devices at 1.08 V, so wide and short for a few ns
XMip  in_b in   vddl vddl sg13_hv_pmos w=4u l=0.45u ng=2 as=0.87p ad=0.58p ps=7.7u pd=4.6u
XMin  in_b in   vss  vss  sg13_hv_nmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u

* ------------------------------------------------------------------------------
* Cross-coupled latch
* ------------------------------------------------------------------------------

* pull-downs see only vddl on their gates, so they must beat the pmos by about 10
XMn1  lat_b in   vss  vss  sg13_hv_nmos w=10u l=0.45u ng=4 as=2.17p ad=1.74p ps=15.2u pd=11.7u
XMn2  lat   in_b vss  vss  sg13_hv_nmos w=10u l=0.45u ng=4 as=2.17p ad=1.74p ps=15.2u pd=11.7u
XMp1  lat_b lat  vdd  vdd  sg13_hv_pmos w=1u  l=0.9u  ng=1 as=0.29p ad=0.29p ps=2.6u pd=2.6u
XMp2  lat   lat_b vdd vdd  sg13_hv_pmos w=1u  l=0.9u  ng=1 as=0.29p ad=0.29p ps=2.6u pd=2.6u

* estimated wiring of the latch nodes
XWlat   lat   vss cparasitic c=5f
XWlat_b lat_b vss cparasitic c=5f

* power-up state
* While vddl ramps, the gate-drain charge of each pull-down pushes the far latch
* node up, so the latch starts against its input and flipped in contention once
* vddl passed the pull-down threshold. These caps couple each input harder to
* its own side, so the latch comes up in its input's state.
XCn1  lat   in   cap_cmim w=3u l=3u
XCn2  lat_b in_b cap_cmim w=3u l=3u

* ------------------------------------------------------------------------------
* Output drivers
* ------------------------------------------------------------------------------

* sized for about 0.5 pF of switch gates and wiring
XMo1p out_b lat vdd  vdd  sg13_hv_pmos w=8u l=0.45u ng=2 as=1.74p ad=1.16p ps=12.2u pd=8.6u
XMo1n out_b lat vss  vss  sg13_hv_nmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.6u pd=8.6u
XMo2p out  lat_b vdd vdd  sg13_hv_pmos w=8u l=0.45u ng=2 as=1.74p ad=1.16p ps=12.2u pd=8.6u
XMo2n out  lat_b vss vss  sg13_hv_nmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.6u pd=8.6u

.ends level_shifter
