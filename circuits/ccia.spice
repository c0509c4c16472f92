* ==============================================================================
* ccia.spice    capacitively coupled Hall amplifier, gain 100
* ==============================================================================

.subckt ccia vdd vss ibias vcm in_p in_n out_p out_n rst rst_b fast fast_b

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* 10 uA reference, L = 2u for mirror accuracy
XMnr   ibias  ibias  vss    vss  sg13_hv_nmos w=4u     l=2u    ng=1  as=1.16p ad=1.16p ps=8.58u  pd=8.58u
* tail, 110 uA
XMnt   tail   ibias  vss    vss  sg13_hv_nmos w=44u    l=2u    ng=11 as=12.8p ad=12.8p ps=88.58u pd=88.58u
XMnb1  pb     ibias  vss    vss  sg13_hv_nmos w=4u     l=2u    ng=1  as=1.16p ad=1.16p ps=8.58u  pd=8.58u
XMnb2  pcas   ibias  vss    vss  sg13_hv_nmos w=4u     l=2u    ng=1  as=1.16p ad=1.16p ps=8.58u  pd=8.58u
XMpb1  pb     pb     vdd    vdd  sg13_hv_pmos w=8u     l=2u    ng=1  as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMpb2  vcn    pb     vdd    vdd  sg13_hv_pmos w=8u     l=2u    ng=1  as=2.32p ad=2.32p ps=16.58u pd=16.58u

* The nmos cascode gate rides one pmos threshold above vcm, so the input pair
* keeps its drain-source headroom as vcm follows the supply.
XMpf   vss    vcm    vcn    vcn  sg13_hv_pmos w=20u    l=1u    ng=2  as=5.8p  ad=5.8p  ps=40.58u pd=40.58u

* quarter-size diode, pcas about 1.3 V below vdd
XMpc   pcas   pcas   vdd    vdd  sg13_hv_pmos w=2u     l=2u    ng=1  as=0.58p ad=0.58p ps=4.58u  pd=4.58u

* ------------------------------------------------------------------------------
* Telescopic first stage
* ------------------------------------------------------------------------------

* input pair, gm 1.2 mS at 55 uA, L = 1u for its flicker area
XM1p   np     vgp    tail   vss  sg13_hv_nmos w=400u   l=1u    ng=40 as=116p  ad=116p  ps=800.6u pd=800.6u
XM1n   nn     vgn    tail   vss  sg13_hv_nmos w=400u   l=1u    ng=40 as=116p  ad=116p  ps=800.6u pd=800.6u

* Bleeders of 2.5 uA through the cascodes. If the outputs and virtual grounds
* start low, the pair is off and the loads are off, and nothing would pull x1
* down to start the output stage; the bleeders do.
XMbp   np     ibias  vss    vss  sg13_hv_nmos w=1u     l=2u    ng=1  as=0.29p ad=0.29p ps=2.58u  pd=2.58u
XMbn   nn     ibias  vss    vss  sg13_hv_nmos w=1u     l=2u    ng=1  as=0.29p ad=0.29p ps=2.58u  pd=2.58u

* cascodes
XM2p   x1n    vcn    np     vss  sg13_hv_nmos w=50u    l=0.5u  ng=5  as=14.5p ad=14.5p ps=100.6u pd=100.6u
XM2n   x1p    vcn    nn     vss  sg13_hv_nmos w=50u    l=0.5u  ng=5  as=14.5p ad=14.5p ps=100.6u pd=100.6u
XM3p   x1p    pcas   lp     vdd  sg13_hv_pmos w=40u    l=0.5u  ng=4  as=11.6p ad=11.6p ps=80.58u pd=80.58u
XM3n   x1n    pcas   ln     vdd  sg13_hv_pmos w=40u    l=0.5u  ng=4  as=11.6p ad=11.6p ps=80.58u pd=80.58u

* loads, long to keep their noise below the pair's
XM4p   lp     pl     vdd    vdd  sg13_hv_pmos w=40u    l=2u    ng=4  as=11.6p ad=11.6p ps=80.58u pd=80.58u
XM4n   ln     pl     vdd    vdd  sg13_hv_pmos w=40u    l=2u    ng=4  as=11.6p ad=11.6p ps=80.58u pd=80.58u

* ------------------------------------------------------------------------------
* Class-A output stage
* ------------------------------------------------------------------------------

* 80 uA, gm about 0.6 mS puts the output pole near 100 MHz
XM5p   ap     x1p    vdd    vdd  sg13_hv_pmos w=40u    l=0.5u  ng=4  as=11.6p ad=11.6p ps=80.58u pd=80.58u
XM5n   an     x1n    vdd    vdd  sg13_hv_pmos w=40u    l=0.5u  ng=4  as=11.6p ad=11.6p ps=80.58u pd=80.58u
XM6p   ap     ibias  vss    vss  sg13_hv_nmos w=32u    l=2u    ng=8  as=9.28p ad=9.28p ps=64.58u pd=64.58u
XM6n   an     ibias  vss    vss  sg13_hv_nmos w=32u    l=2u    ng=8  as=9.28p ad=9.28p ps=64.58u pd=64.58u

* Miller compensation, GBW about 30 MHz
XRzp   x1p    zp     vss   rppd w=1u l=5.6u
XRzn   x1n    zn     vss   rppd w=1u l=5.6u
XCcp   zp     ap     cap_cmim w=63.2u l=63.2u
XCcn   zn     an     cap_cmim w=63.2u l=63.2u

* Output strap. The stability testbench breaks both loops across it.
XRop   ap     out_p  vss   rppd w=4u l=0.5u
XRon   an     out_n  vss   rppd w=4u l=0.5u
XCwp   out_p  vss    cparasitic c=50f
XCwn   out_n  vss    cparasitic c=50f

* ------------------------------------------------------------------------------
* Common-mode feedback
* ------------------------------------------------------------------------------

* 2 x 500 kOhm sense, with a feed-forward cap for phase lead
XRcmp  out_p  cm     vss   rhigh w=1u l=353u
XRcmn  out_n  cm     vss   rhigh w=1u l=353u
XCcmp  out_p  cm     cap_cmim w=8u l=8u
XCcmn  out_n  cm     cap_cmim w=8u l=8u

* 20 uA error pair, its diode sets the loads at 5.5 times its branch
XMca   pl     cm     sa     vss  sg13_hv_nmos w=10u    l=1u    ng=1  as=2.9p  ad=2.9p  ps=20.58u pd=20.58u
XMcb   pr     vcm    sb     vss  sg13_hv_nmos w=10u    l=1u    ng=1  as=2.9p  ad=2.9p  ps=20.58u pd=20.58u
* 10 kOhm degeneration quarters the loop gain, for phase margin at ff and 105 C
XRsa   sa     ct     vss   rppd w=1u l=38u
XRsb   sb     ct     vss   rppd w=1u l=38u
XMct   ct     ibias  vss    vss  sg13_hv_nmos w=8u     l=2u    ng=2  as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMda   pl     pl     vdd    vdd  sg13_hv_pmos w=7.2u   l=2u    ng=1  as=2.09p ad=2.09p ps=14.98u pd=14.98u
XMdb   pr     pr     vdd    vdd  sg13_hv_pmos w=7.2u   l=2u    ng=1  as=2.09p ad=2.09p ps=14.98u pd=14.98u

* ------------------------------------------------------------------------------
* Input and feedback capacitors
* ------------------------------------------------------------------------------

* Cin is ten 2.4 pF units a side and Cf one 240 fF unit, a ratio of 100.2
* with the edge capacitance. Bottom plates face the driven nodes.
XCi1p  vgp    in_p   cap_cmim w=40u l=40u
XCi2p  vgp    in_p   cap_cmim w=40u l=40u
XCi3p  vgp    in_p   cap_cmim w=40u l=40u
XCi4p  vgp    in_p   cap_cmim w=40u l=40u
XCi5p  vgp    in_p   cap_cmim w=40u l=40u
XCi6p  vgp    in_p   cap_cmim w=40u l=40u
XCi7p  vgp    in_p   cap_cmim w=40u l=40u
XCi8p  vgp    in_p   cap_cmim w=40u l=40u
XCi9p  vgp    in_p   cap_cmim w=40u l=40u
XCi10p vgp    in_p   cap_cmim w=40u l=40u
XCi1n  vgn    in_n   cap_cmim w=40u l=40u
XCi2n  vgn    in_n   cap_cmim w=40u l=40u
XCi3n  vgn    in_n   cap_cmim w=40u l=40u
XCi4n  vgn    in_n   cap_cmim w=40u l=40u
XCi5n  vgn    in_n   cap_cmim w=40u l=40u
XCi6n  vgn    in_n   cap_cmim w=40u l=40u
XCi7n  vgn    in_n   cap_cmim w=40u l=40u
XCi8n  vgn    in_n   cap_cmim w=40u l=40u
XCi9n  vgn    in_n   cap_cmim w=40u l=40u
XCi10n vgn    in_n   cap_cmim w=40u l=40u
XCbp   in_p   vss    cparasitic c=200f
XCbn   in_n   vss    cparasitic c=200f

XCfp   vgp    out_p  cap_cmim w=12.6u l=12.6u
XCfn   vgn    out_n  cap_cmim w=12.6u l=12.6u

* ------------------------------------------------------------------------------
* Pseudo-resistors
* ------------------------------------------------------------------------------

* Two subthreshold pmos in series a side, gates at vpr, about 4.5 GOhm at
* zero bias (R Cf about 1.1 ms, 149 Hz, at tt and 27 C). Their wells sit at
* the output, so the junctions on the virtual ground carry no bias and leak
* nothing into it; they saturate at 6.6 to 9.9 pA at 105 C, far above the
* leakage left on the node, so no clamps are needed (figures from the
* standalone deck of the note "ccia DC path with settle low").
XMrp1  vgp    vpr    mrp    out_p sg13_hv_pmos w=0.5u  l=17u   ng=1  as=0.145p ad=0.145p ps=1.58u  pd=1.58u
XMrp2  out_p  vpr    mrp    out_p sg13_hv_pmos w=0.5u  l=17u   ng=1  as=0.145p ad=0.145p ps=1.58u  pd=1.58u
XMrn1  vgn    vpr    mrn    out_n sg13_hv_pmos w=0.5u  l=17u   ng=1  as=0.145p ad=0.145p ps=1.58u  pd=1.58u
XMrn2  out_n  vpr    mrn    out_n sg13_hv_pmos w=0.5u  l=17u   ng=1  as=0.145p ad=0.145p ps=1.58u  pd=1.58u

* replica at vcm with its well at its source like the pair, 60 nA from vcm,
* W/L about 4100 times the pseudo-resistor's
XMrr   vpr    vpr    vcm    vcm  sg13_hv_pmos w=60u    l=0.5u  ng=6  as=17.4p ad=17.4p ps=120.6u pd=120.6u
XMrs   vpr    ibias  vss    vss  sg13_hv_nmos w=0.5u   l=40u   ng=1  as=0.145p ad=0.145p ps=1.58u pd=1.58u
XCpr   vpr    vss    cap_cmim w=26u l=26u

* Fast-mode pairs, about nine times the pair's conductance at vpr. While fast
* is high their gates join vpr, so the DC level kept from the reset release
* decays with R Cf of about 0.12 ms before the slow mode; otherwise they are off
* at vdd. An extra replica current would lower vpr as well, but it comes from
* vcm through the 250 kOhm of its divider. The middle nodes are shared with the
* pair, because their own would float between two off devices and stop Newton
* at the cold corners.
XMqp1  vgp    vpf    mrp    out_p sg13_hv_pmos w=0.5u  l=2.5u  ng=1  as=0.145p ad=0.145p ps=1.58u  pd=1.58u
XMqp2  out_p  vpf    mrp    out_p sg13_hv_pmos w=0.5u  l=2.5u  ng=1  as=0.145p ad=0.145p ps=1.58u  pd=1.58u
XMqn1  vgn    vpf    mrn    out_n sg13_hv_pmos w=0.5u  l=2.5u  ng=1  as=0.145p ad=0.145p ps=1.58u  pd=1.58u
XMqn2  out_n  vpf    mrn    out_n sg13_hv_pmos w=0.5u  l=2.5u  ng=1  as=0.145p ad=0.145p ps=1.58u  pd=1.58u

* The pass device is a pmos in its own well at vpf. An nmos there, off with
* vpf at vdd, kept Newton from the stage's operating point at slow, -40 C.
XMfs   vpf    fast_b vpr    vpf  sg13_hv_pmos w=1u     l=0.45u ng=1  as=0.29p ad=0.29p ps=2.58u  pd=2.58u
XMfp   vpf    fast   vdd    vdd  sg13_hv_pmos w=1u     l=0.45u ng=1  as=0.29p ad=0.29p ps=2.58u  pd=2.58u

* ------------------------------------------------------------------------------
* Reset switches
* ------------------------------------------------------------------------------

* Kept small against the 24 pF Cin, so that the follower loop in reset still
* sees a feedback factor near 1 and its margin stays above 60 degrees. Two
* fingers each put the virtual ground on the shared middle diffusion, and the
* pmos sits in the output's well, so that its junction there has no bias.
XMtnp  vgp    rst    out_p  vss  sg13_hv_nmos w=4u     l=0.45u ng=2  as=1.16p ad=0.76p ps=9.16u  pd=4.76u
XMtpp  vgp    rst_b  out_p  out_p sg13_hv_pmos w=8u    l=0.45u ng=2  as=2.32p ad=1.52p ps=17.16u pd=8.76u
XMtnn  vgn    rst    out_n  vss  sg13_hv_nmos w=4u     l=0.45u ng=2  as=1.16p ad=0.76p ps=9.16u  pd=4.76u
XMtpn  vgn    rst_b  out_n  out_n sg13_hv_pmos w=8u    l=0.45u ng=2  as=2.32p ad=1.52p ps=17.16u pd=8.76u

.ends ccia
