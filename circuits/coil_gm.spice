* ==============================================================================
* coil_gm.spice    coil transconductor, degenerated pmos pair
* ==============================================================================

.subckt coil_gm vdd vss ibias vcm coil_p coil_n voh_p voh_n

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* 10 uA in, tail gate ptail for 10 uA per 80 um of width
XMB0    ibias   ibias   vss     vss     sg13_hv_nmos w=20u l=10u ng=2 as=5.8p ad=5.8p ps=40.58u pd=40.58u
XMB1    ptail   ibias   vss     vss     sg13_hv_nmos w=20u l=10u ng=2 as=5.8p ad=5.8p ps=40.58u pd=40.58u
XMPB    ptail   ptail   vdd     vdd     sg13_hv_pmos w=80u l=10u ng=8 as=23.2p ad=23.2p ps=160.6u pd=160.6u

* ------------------------------------------------------------------------------
* Input bias
* ------------------------------------------------------------------------------

* 1 MOhm to vcm, the floating coil's only DC path
XRB1    coil_p  vcm     vss     rppd w=0.5u l=1969u
XRB2    coil_n  vcm     vss     rppd w=0.5u l=1969u

* ------------------------------------------------------------------------------
* Degenerated pair
* ------------------------------------------------------------------------------

* tails 50 uA, L 10 um keeps their flicker current low at 0.25 V headroom
XMT1    s1      ptail   vdd     vdd     sg13_hv_pmos w=400u l=10u ng=40 as=116p ad=116p ps=800.6u pd=800.6u
XMT2    s2      ptail   vdd     vdd     sg13_hv_pmos w=400u l=10u ng=40 as=116p ad=116p ps=800.6u pd=800.6u
* pair in weak inversion, 800 um2 for flicker, bulk at own source
XM1     d1      coil_p  s1      s1      sg13_hv_pmos w=400u l=2u ng=40 as=116p ad=116p ps=800.6u pd=800.6u
XM2     d2      coil_n  s2      s2      sg13_hv_pmos w=400u l=2u ng=40 as=116p ad=116p ps=800.6u pd=800.6u
* R_deg 40 kOhm
XRDEG   s1      s2      vss     rppd w=2u l=307.7u

* ------------------------------------------------------------------------------
* Nmos mirrors, 3 : 4 : 3
* ------------------------------------------------------------------------------

* 0.4 V of source degeneration divides the mirror flicker by 2.6
* L 4 um keeps the mirror pole near 15 MHz
XMD1    d1      d1      nd1     vss     sg13_hv_nmos w=60u l=4u ng=6 as=17.4p ad=17.4p ps=120.6u pd=120.6u
XRD1    nd1     vss     vss     rppd w=4u l=123.1u
XMS1    x1      d1      ns1     vss     sg13_hv_nmos w=80u l=4u ng=8 as=23.2p ad=23.2p ps=160.6u pd=160.6u
XRS1    ns1     vss     vss     rppd w=4u l=92.3u
XMN1    p1      d1      nt1     vss     sg13_hv_nmos w=60u l=4u ng=6 as=17.4p ad=17.4p ps=120.6u pd=120.6u
XRN1    nt1     vss     vss     rppd w=4u l=123.1u

XMD2    d2      d2      nd2     vss     sg13_hv_nmos w=60u l=4u ng=6 as=17.4p ad=17.4p ps=120.6u pd=120.6u
XRD2    nd2     vss     vss     rppd w=4u l=123.1u
XMS2    x2      d2      ns2     vss     sg13_hv_nmos w=80u l=4u ng=8 as=23.2p ad=23.2p ps=160.6u pd=160.6u
XRS2    ns2     vss     vss     rppd w=4u l=92.3u
XMN2    p2      d2      nt2     vss     sg13_hv_nmos w=60u l=4u ng=6 as=17.4p ad=17.4p ps=120.6u pd=120.6u
XRN2    nt2     vss     vss     rppd w=4u l=123.1u

* ------------------------------------------------------------------------------
* Pmos turn-around mirrors, 3 : 4
* ------------------------------------------------------------------------------

* L 2 um for a pole near 10 MHz, 0.4 V of degeneration
XMP1    p1      p1      ps1     vdd     sg13_hv_pmos w=90u l=2u ng=9 as=26.1p ad=26.1p ps=180.6u pd=180.6u
XRP1    ps1     vdd     vss     rppd w=4u l=123.1u
XMO1    y1      p1      po1     vdd     sg13_hv_pmos w=120u l=2u ng=12 as=34.8p ad=34.8p ps=240.6u pd=240.6u
XRO1    po1     vdd     vss     rppd w=4u l=92.3u

XMP2    p2      p2      ps2     vdd     sg13_hv_pmos w=90u l=2u ng=9 as=26.1p ad=26.1p ps=180.6u pd=180.6u
XRP2    ps2     vdd     vss     rppd w=4u l=123.1u
XMO2    y2      p2      po2     vdd     sg13_hv_pmos w=120u l=2u ng=12 as=34.8p ad=34.8p ps=240.6u pd=240.6u
XRO2    po2     vdd     vss     rppd w=4u l=92.3u

* ------------------------------------------------------------------------------
* Regulated cascodes
* ------------------------------------------------------------------------------

* Each amplifier source sits at its rail, not on the degeneration node, so the
* cascode keeps 0.2 V of headroom at V_OH = vcm +- 0.13 V, 3.0 V and -40 C.
XMCN1   voh_p   gn1     x1      vss     sg13_hv_nmos w=40u l=1u ng=4 as=11.6p ad=11.6p ps=80.58u pd=80.58u
XMAN1   gn1     x1      vss     vss     sg13_hv_nmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMLN1   gn1     ptail   vdd     vdd     sg13_hv_pmos w=40u l=10u ng=4 as=11.6p ad=11.6p ps=80.58u pd=80.58u
XMCP1   voh_n   gp1     y1      vdd     sg13_hv_pmos w=80u l=1u ng=8 as=23.2p ad=23.2p ps=160.6u pd=160.6u
XMAP1   gp1     y1      vdd     vdd     sg13_hv_pmos w=8u l=4u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMLP1   gp1     ibias   vss     vss     sg13_hv_nmos w=10u l=10u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u

XMCN2   voh_n   gn2     x2      vss     sg13_hv_nmos w=40u l=1u ng=4 as=11.6p ad=11.6p ps=80.58u pd=80.58u
XMAN2   gn2     x2      vss     vss     sg13_hv_nmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMLN2   gn2     ptail   vdd     vdd     sg13_hv_pmos w=40u l=10u ng=4 as=11.6p ad=11.6p ps=80.58u pd=80.58u
XMCP2   voh_p   gp2     y2      vdd     sg13_hv_pmos w=80u l=1u ng=8 as=23.2p ad=23.2p ps=160.6u pd=160.6u
XMAP2   gp2     y2      vdd     vdd     sg13_hv_pmos w=8u l=4u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMLP2   gp2     ibias   vss     vss     sg13_hv_nmos w=10u l=10u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u

.ends coil_gm
