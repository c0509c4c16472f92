* ==============================================================================
* inverting_stage.spice    chopped inverting amplifier, gain 20
* ==============================================================================

.subckt inverting_stage vdd vss ibias vcm in_p in_n sum_p sum_n out_p out_n d1 d1_b d2 d2_b

* ------------------------------------------------------------------------------
* Gain resistors
* ------------------------------------------------------------------------------

* rhigh units of 50 kOhm, w 1 um: R1 one unit, R2 twenty, drawn as units and
* simulated as one device
XR1p     in_p   sum_p  vss  rhigh w=1u l=33.7u
XR1n     in_n   sum_n  vss  rhigh w=1u l=33.7u

XR2p     out_p  sum_p  vss  rhigh w=1u l=674u
XR2n     out_n  sum_n  vss  rhigh w=1u l=674u

* ------------------------------------------------------------------------------
* Input chopper
* ------------------------------------------------------------------------------

* small gates on a high-impedance node keep the chopper charge low
XMip1n   sum_p  d1    gate_p  vss  sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMip1p   sum_p  d1_b  gate_p  vdd  sg13_hv_pmos w=2u l=0.45u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMin1n   sum_n  d1    gate_n  vss  sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMin1p   sum_n  d1_b  gate_n  vdd  sg13_hv_pmos w=2u l=0.45u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMip2n   sum_p  d2    gate_n  vss  sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMip2p   sum_p  d2_b  gate_n  vdd  sg13_hv_pmos w=2u l=0.45u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMin2n   sum_n  d2    gate_p  vss  sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMin2p   sum_n  d2_b  gate_p  vdd  sg13_hv_pmos w=2u l=0.45u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* 10 uA diode, all tails and sinks are width multiples of it at l 2 um
XMb      ibias  ibias vss    vss  sg13_hv_nmos w=4u  l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMtail   tail   ibias vss    vss  sg13_hv_nmos w=16u l=2u ng=2 as=4.64p ad=4.64p ps=32.6u pd=32.6u
XMctail  ctail  ibias vss    vss  sg13_hv_nmos w=8u  l=2u as=2.32p ad=2.32p ps=16.6u pd=16.6u

* ------------------------------------------------------------------------------
* First stage, 2 x 20 uA
* ------------------------------------------------------------------------------

* gm/Id about 9, input offset chopped, so moderate area
XM1p     first_n gate_p tail  vss  sg13_hv_nmos w=10u l=1u ng=2 as=2.9p ad=2.9p ps=20.6u pd=20.6u
XM1n     first_p gate_n tail  vss  sg13_hv_nmos w=10u l=1u ng=2 as=2.9p ad=2.9p ps=20.6u pd=20.6u
* loads take their gate from the common-mode loop
XM3p     first_p cmfb   vdd   vdd  sg13_hv_pmos w=10u l=1u ng=2 as=2.9p ad=2.9p ps=20.6u pd=20.6u
XM3n     first_n cmfb   vdd   vdd  sg13_hv_pmos w=10u l=1u ng=2 as=2.9p ad=2.9p ps=20.6u pd=20.6u

* ------------------------------------------------------------------------------
* Inner chopper
* ------------------------------------------------------------------------------

* The first-stage outputs sit about 1 V below vdd, where a pmos alone
* conducts well. Chopping here flips only the small second-stage input, not
* the output swing. The pmos-only switches also let a testbench open this
* chopper alone (d1 and d1_b both high) to break both loops.
XMs1     first_p d1_b  second_p vdd sg13_hv_pmos w=2u l=0.45u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMs2     first_n d1_b  second_n vdd sg13_hv_pmos w=2u l=0.45u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMs3     first_p d2_b  second_n vdd sg13_hv_pmos w=2u l=0.45u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMs4     first_n d2_b  second_p vdd sg13_hv_pmos w=2u l=0.45u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* ------------------------------------------------------------------------------
* Second stage, 2 x 60 uA
* ------------------------------------------------------------------------------

* large area, its offset is not chopped
XMsinkp  out_p  ibias vss  vss  sg13_hv_nmos w=24u l=2u ng=4 as=6.96p ad=6.96p ps=48.6u pd=48.6u
XMsinkn  out_n  ibias vss  vss  sg13_hv_nmos w=24u l=2u ng=4 as=6.96p ad=6.96p ps=48.6u pd=48.6u
XM6p     out_p  second_p vdd  vdd  sg13_hv_pmos w=30u l=1u ng=6 as=8.7p ad=8.7p ps=60.6u pd=60.6u
XM6n     out_n  second_n vdd  vdd  sg13_hv_pmos w=30u l=1u ng=6 as=8.7p ad=8.7p ps=60.6u pd=60.6u

* Miller capacitor 2 pF with a 4 kOhm nulling resistor
XRzp     second_p zero_p vss  rppd w=1u l=15u
XRzn     second_n zero_n vss  rppd w=1u l=15u
XCcp     out_p   zero_p  cap_cmim w=36.4u l=36.4u
XCcn     out_n   zero_n  cap_cmim w=36.4u l=36.4u

* ------------------------------------------------------------------------------
* Common-mode feedback
* ------------------------------------------------------------------------------

* 2 MOhm sense resistors of eight 250 kOhm units, 100 fF across each for a
* fast loop
XRcp     out_p  cm     vss  rhigh w=0.5u l=617.6u
XRcn     out_n  cm     vss  rhigh w=0.5u l=617.6u
XCsp     out_p  cm     cap_cmim w=8.1u l=8.1u
XCsn     out_n  cm     cap_cmim w=8.1u l=8.1u

* 2 x 10 uA pair, diode loads at half the first-stage load width
XMc1     cmfb   cm     ctail  vss  sg13_hv_nmos w=5u l=1u as=1.45p ad=1.45p ps=10.6u pd=10.6u
XMc2     cmref  vcm    ctail  vss  sg13_hv_nmos w=5u l=1u as=1.45p ad=1.45p ps=10.6u pd=10.6u
XMd1     cmfb   cmfb   vdd    vdd  sg13_hv_pmos w=5u l=1u as=1.45p ad=1.45p ps=10.6u pd=10.6u
XMd2     cmref  cmref  vdd    vdd  sg13_hv_pmos w=5u l=1u as=1.45p ad=1.45p ps=10.6u pd=10.6u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

XCwip    in_p   vss  cparasitic c=20f
XCwin    in_n   vss  cparasitic c=20f
XCwsp    sum_p  vss  cparasitic c=20f
XCwsn    sum_n  vss  cparasitic c=20f
XCwop    out_p  vss  cparasitic c=50f
XCwon    out_n  vss  cparasitic c=50f

.ends inverting_stage
