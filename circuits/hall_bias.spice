* ==============================================================================
* hall_bias.spice    Hall plate bias current with 7-bit gain-match trim
* ==============================================================================

.subckt hall_bias vdd vss ibias trim0 trim1 trim2 trim3 trim4 trim5 trim6 ihall

* ------------------------------------------------------------------------------
* Current-mode bandgap, 12 uA a branch
* ------------------------------------------------------------------------------

* The branch current is (VT ln 8)/R1 + VBE/R2 with R1 and R2 in rppd, so it
* follows 1/R of the coil path gain and stays nearly flat in temperature.
XP1   bg_a pg   vdd  vdd  sg13_hv_pmos w=9u l=3u ng=6 as=2.61p ad=2.61p ps=18.6u pd=18.6u
XP2   bg_b pg   vdd  vdd  sg13_hv_pmos w=9u l=3u ng=6 as=2.61p ad=2.61p ps=18.6u pd=18.6u
* Self-heating is off: each transistor dissipates about 4 uW, and the model's
* thermal node went NaN in a long channel transient and stopped it.
XQ1   bg_a bg_a vss  vss  npn13G2 Nx=1 selft=0
XQ2   bg_e bg_e vss  vss  npn13G2 Nx=8 selft=0
* R1 sets the PTAT share, R2 the VBE share; R2/R1 tuned for a -2.5 % slope
* of current over -40 to 105 C, which matches the +170 ppm/K of rppd.
* R2b is 5 % below R2a so that the state with both transistors off, where the
* branches are plain equal resistors, always drives the current up.
XR1   bg_b bg_e vss  rppd w=1u l=57.3u
XR2a  bg_a vss  vss  rppd w=1u l=355u
XR2b  bg_b vss  vss  rppd w=1u l=337u

* ------------------------------------------------------------------------------
* Error amplifier
* ------------------------------------------------------------------------------

XMb0  ibias ibias vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.6u pd=8.6u
XMb1  tailg ibias vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.6u pd=8.6u
XMb2  tailg tailg vdd vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.32p ad=2.32p ps=16.6u pd=16.6u
XMt   tail  tailg vdd vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.32p ad=2.32p ps=16.6u pd=16.6u
* large pair, because its offset adds straight to the 54 mV of VT ln 8
XMa1  ld    bg_a tail vdd sg13_hv_pmos w=20u l=4u ng=4 as=4.35p ad=3.48p ps=28.7u pd=23.5u
XMa2  drive bg_b tail vdd sg13_hv_pmos w=20u l=4u ng=4 as=4.35p ad=3.48p ps=28.7u pd=23.5u
XMl1  ld    ld   vss  vss sg13_hv_nmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.6u pd=8.6u
XMl2  drive ld   vss  vss sg13_hv_nmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.6u pd=8.6u
* dominant pole
XCc   drive vss  cap_cmim w=37u l=37u

* The amplifier output cannot reach the pmos gate level, so it drives an nmos
* into a diode-connected copy of the branch devices.
XMdrv pg    drive vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.6u pd=8.6u
XP0   pg    pg   vdd  vdd sg13_hv_pmos w=9u l=3u ng=6 as=2.61p ad=2.61p ps=18.6u pd=18.6u

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* a one-finger copy of the branch current (2 uA) beats the long pull-down once
* the core runs, and the low-threshold inverter then releases the kick
XMsc  sense pg   vdd  vdd  sg13_hv_pmos w=1.5u l=3u ng=1 as=0.44p ad=0.44p ps=3.6u pd=3.6u
XMsd  sense vdd  vss  vss  sg13_hv_nmos w=0.5u l=150u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMsip kick  sense vdd vdd  sg13_hv_pmos w=0.5u l=2u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMsin kick  sense vss vss  sg13_hv_nmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u
XMsk  pg    kick vss  vss  sg13_hv_nmos w=0.5u l=2u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* kick carries only gate loads, and its inverter switched within one step of
* the supply ramp near vdd = 1.1 V, which Newton did not follow
XCkick kick vss  cap_cmim w=20u l=20u

* ------------------------------------------------------------------------------
* DAC, 2 uA units: 186 fixed and 1 to 64 switched
* ------------------------------------------------------------------------------

* unit is one finger of the bandgap branch devices (6 fingers, 12 uA)
XMbase ihall pg vdd  vdd  sg13_hv_pmos w=279u l=3u ng=186 as=80.9p ad=80.9p ps=559u pd=559u
XMd0   dac0 pg  vdd  vdd  sg13_hv_pmos w=1.5u l=3u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
XMd1   dac1 pg  vdd  vdd  sg13_hv_pmos w=3u l=3u ng=2 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMd2   dac2 pg  vdd  vdd  sg13_hv_pmos w=6u l=3u ng=4 as=1.74p ad=1.74p ps=12.6u pd=12.6u
XMd3   dac3 pg  vdd  vdd  sg13_hv_pmos w=12u l=3u ng=8 as=3.48p ad=3.48p ps=24.6u pd=24.6u
XMd4   dac4 pg  vdd  vdd  sg13_hv_pmos w=24u l=3u ng=16 as=6.96p ad=6.96p ps=48.6u pd=48.6u
XMd5   dac5 pg  vdd  vdd  sg13_hv_pmos w=48u l=3u ng=32 as=13.9p ad=13.9p ps=96.6u pd=96.6u
XMd6   dac6 pg  vdd  vdd  sg13_hv_pmos w=96u l=3u ng=64 as=27.8p ad=27.8p ps=193u pd=193u

* each bit is steered to ihall or dumped, so pg sees a constant load
XMs0   ihall   trim0_b dac0 vdd sg13_hv_pmos w=10u l=0.45u ng=2 as=2.2p ad=1.5p ps=14u pd=10u
XMx0   vss     trim0   dac0 vdd sg13_hv_pmos w=10u l=0.45u ng=2 as=2.2p ad=1.5p ps=14u pd=10u
XMs1   ihall   trim1_b dac1 vdd sg13_hv_pmos w=10u l=0.45u ng=2 as=2.2p ad=1.5p ps=14u pd=10u
XMx1   vss     trim1   dac1 vdd sg13_hv_pmos w=10u l=0.45u ng=2 as=2.2p ad=1.5p ps=14u pd=10u
XMs2   ihall   trim2_b dac2 vdd sg13_hv_pmos w=10u l=0.45u ng=2 as=2.2p ad=1.5p ps=14u pd=10u
XMx2   vss     trim2   dac2 vdd sg13_hv_pmos w=10u l=0.45u ng=2 as=2.2p ad=1.5p ps=14u pd=10u
XMs3   ihall   trim3_b dac3 vdd sg13_hv_pmos w=10u l=0.45u ng=2 as=2.2p ad=1.5p ps=14u pd=10u
XMx3   vss     trim3   dac3 vdd sg13_hv_pmos w=10u l=0.45u ng=2 as=2.2p ad=1.5p ps=14u pd=10u
XMs4   ihall   trim4_b dac4 vdd sg13_hv_pmos w=10u l=0.45u ng=2 as=2.2p ad=1.5p ps=14u pd=10u
XMx4   vss     trim4   dac4 vdd sg13_hv_pmos w=10u l=0.45u ng=2 as=2.2p ad=1.5p ps=14u pd=10u
XMs5   ihall   trim5_b dac5 vdd sg13_hv_pmos w=10u l=0.45u ng=2 as=2.2p ad=1.5p ps=14u pd=10u
XMx5   vss     trim5   dac5 vdd sg13_hv_pmos w=10u l=0.45u ng=2 as=2.2p ad=1.5p ps=14u pd=10u
XMs6   ihall   trim6_b dac6 vdd sg13_hv_pmos w=10u l=0.45u ng=2 as=2.2p ad=1.5p ps=14u pd=10u
XMx6   vss     trim6   dac6 vdd sg13_hv_pmos w=10u l=0.45u ng=2 as=2.2p ad=1.5p ps=14u pd=10u

* trim inverters
XMip0  trim0_b trim0 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.6u pd=2.6u
XMin0  trim0_b trim0 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMip1  trim1_b trim1 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.6u pd=2.6u
XMin1  trim1_b trim1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMip2  trim2_b trim2 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.6u pd=2.6u
XMin2  trim2_b trim2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMip3  trim3_b trim3 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.6u pd=2.6u
XMin3  trim3_b trim3 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMip4  trim4_b trim4 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.6u pd=2.6u
XMin4  trim4_b trim4 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMip5  trim5_b trim5 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.6u pd=2.6u
XMin5  trim5_b trim5 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMip6  trim6_b trim6 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.6u pd=2.6u
XMin6  trim6_b trim6 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

.ends hall_bias
