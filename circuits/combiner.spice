* ==============================================================================
* combiner.spice    class-AB transimpedance combiner, R0 || C0 feedback
* ==============================================================================

.subckt combiner vdd vss ibias vcm hall_p hall_n voh_p voh_n out_p out_n

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

XMB0    ibias   ibias   vss     vss     sg13_hv_nmos w=20u l=2u ng=2 as=5.8p ad=5.8p ps=40.58u pd=40.58u
XMB1    pb      ibias   vss     vss     sg13_hv_nmos w=20u l=2u ng=2 as=5.8p ad=5.8p ps=40.58u pd=40.58u
XMPB    pb      pb      vdd     vdd     sg13_hv_pmos w=8u l=2u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
* 25 uA into one output finger sets 250 uA a side
XMPQ    nq      pb      vdd     vdd     sg13_hv_pmos w=20u l=2u ng=2 as=5.8p ad=5.8p ps=40.58u pd=40.58u
XMNQ    nq      nq      vss     vss     sg13_hv_nmos w=10u l=0.5u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
* narrow diode puts ncas near 1.1 V, 0.3 V across the tail
XMPC    ncas    pb      vdd     vdd     sg13_hv_pmos w=8u l=2u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMNC    ncas    ncas    vss     vss     sg13_hv_nmos w=1.5u l=2u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u

* ------------------------------------------------------------------------------
* Input network
* ------------------------------------------------------------------------------

* R_L and R0 4 MOhm, C0 19.70 pF in four units of 4.93 pF, C_AC sixteen units.
* C0 is sized for K_H = 200 V/T with the simulated G_mc of 123.2 uS.
XRLp    hall_p  vg_p    vss     rppd w=0.5u l=7877u
XR0p    out_p   vg_p    vss     rppd w=0.5u l=7877u
XC0p0   out_p   vg_p    cap_cmim w=57.26u l=57.26u
XC0p1   out_p   vg_p    cap_cmim w=57.26u l=57.26u
XC0p2   out_p   vg_p    cap_cmim w=57.26u l=57.26u
XC0p3   out_p   vg_p    cap_cmim w=57.26u l=57.26u
XCAp00  voh_p   vg_p    cap_cmim w=57.26u l=57.26u
XCAp01  voh_p   vg_p    cap_cmim w=57.26u l=57.26u
XCAp02  voh_p   vg_p    cap_cmim w=57.26u l=57.26u
XCAp03  voh_p   vg_p    cap_cmim w=57.26u l=57.26u
XCAp04  voh_p   vg_p    cap_cmim w=57.26u l=57.26u
XCAp05  voh_p   vg_p    cap_cmim w=57.26u l=57.26u
XCAp06  voh_p   vg_p    cap_cmim w=57.26u l=57.26u
XCAp07  voh_p   vg_p    cap_cmim w=57.26u l=57.26u
XCAp08  voh_p   vg_p    cap_cmim w=57.26u l=57.26u
XCAp09  voh_p   vg_p    cap_cmim w=57.26u l=57.26u
XCAp10  voh_p   vg_p    cap_cmim w=57.26u l=57.26u
XCAp11  voh_p   vg_p    cap_cmim w=57.26u l=57.26u
XCAp12  voh_p   vg_p    cap_cmim w=57.26u l=57.26u
XCAp13  voh_p   vg_p    cap_cmim w=57.26u l=57.26u
XCAp14  voh_p   vg_p    cap_cmim w=57.26u l=57.26u
XCAp15  voh_p   vg_p    cap_cmim w=57.26u l=57.26u

XRLn    hall_n  vg_n    vss     rppd w=0.5u l=7877u
XR0n    out_n   vg_n    vss     rppd w=0.5u l=7877u
XC0n0   out_n   vg_n    cap_cmim w=57.26u l=57.26u
XC0n1   out_n   vg_n    cap_cmim w=57.26u l=57.26u
XC0n2   out_n   vg_n    cap_cmim w=57.26u l=57.26u
XC0n3   out_n   vg_n    cap_cmim w=57.26u l=57.26u
XCAn00  voh_n   vg_n    cap_cmim w=57.26u l=57.26u
XCAn01  voh_n   vg_n    cap_cmim w=57.26u l=57.26u
XCAn02  voh_n   vg_n    cap_cmim w=57.26u l=57.26u
XCAn03  voh_n   vg_n    cap_cmim w=57.26u l=57.26u
XCAn04  voh_n   vg_n    cap_cmim w=57.26u l=57.26u
XCAn05  voh_n   vg_n    cap_cmim w=57.26u l=57.26u
XCAn06  voh_n   vg_n    cap_cmim w=57.26u l=57.26u
XCAn07  voh_n   vg_n    cap_cmim w=57.26u l=57.26u
XCAn08  voh_n   vg_n    cap_cmim w=57.26u l=57.26u
XCAn09  voh_n   vg_n    cap_cmim w=57.26u l=57.26u
XCAn10  voh_n   vg_n    cap_cmim w=57.26u l=57.26u
XCAn11  voh_n   vg_n    cap_cmim w=57.26u l=57.26u
XCAn12  voh_n   vg_n    cap_cmim w=57.26u l=57.26u
XCAn13  voh_n   vg_n    cap_cmim w=57.26u l=57.26u
XCAn14  voh_n   vg_n    cap_cmim w=57.26u l=57.26u
XCAn15  voh_n   vg_n    cap_cmim w=57.26u l=57.26u

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------

* The tail is cascoded because the virtual grounds follow half the output
* common mode, and a plain tail turned that into positive common-mode feedback.
XMT     tc      ibias   vss     vss     sg13_hv_nmos w=120u l=2u ng=12 as=34.8p ad=34.8p ps=240.6u pd=240.6u
XMTC    tail    ncas    tc      vss     sg13_hv_nmos w=160u l=2u ng=16 as=46.4p ad=46.4p ps=320.6u pd=320.6u
* gate stoppers, opened by the stability bench to break the loops
XRGP    vg_p    gin_p   vss     rppd w=2u l=1u
XRGN    vg_n    gin_n   vss     rppd w=2u l=1u
* gm about 300 uS at 30 uA for 18 MHz loop crossover against Cc 3 pF
XM1A    a       gin_p   tail    vss     sg13_hv_nmos w=40u l=1u ng=4 as=11.6p ad=11.6p ps=80.58u pd=80.58u
XM1B    b       gin_n   tail    vss     sg13_hv_nmos w=40u l=1u ng=4 as=11.6p ad=11.6p ps=80.58u pd=80.58u
XMLA    a       pcm     vdd     vdd     sg13_hv_pmos w=24u l=2u ng=3 as=6.96p ad=6.96p ps=48.58u pd=48.58u
XMLB    b       pcm     vdd     vdd     sg13_hv_pmos w=24u l=2u ng=3 as=6.96p ad=6.96p ps=48.58u pd=48.58u

* ------------------------------------------------------------------------------
* Class-AB output
* ------------------------------------------------------------------------------

* pmos driven directly, nmos through Cab above 260 kHz, 250 uA quiescent.
* The cap's top plate sits on the gate node to keep the operating point solvable.
XMPp    out_p   b       vdd     vdd     sg13_hv_pmos w=200u l=0.5u ng=20 as=58p ad=58p ps=400.6u pd=400.6u
XMNp    out_p   g_p     vss     vss     sg13_hv_nmos w=100u l=0.5u ng=10 as=29p ad=29p ps=200.6u pd=200.6u
XCBp    g_p     b       cap_cmim w=63.2u l=63.2u
XRBp    nq      g_p     vss     rhigh w=0.5u l=30.86u
* Miller 3 pF with a 1 kOhm zero resistor
XCCp    m_p     b       cap_cmim w=44.7u l=44.7u
XRZp    out_p   m_p     vss     rppd w=2u l=7.69u

XMPn    out_n   a       vdd     vdd     sg13_hv_pmos w=200u l=0.5u ng=20 as=58p ad=58p ps=400.6u pd=400.6u
XMNn    out_n   g_n     vss     vss     sg13_hv_nmos w=100u l=0.5u ng=10 as=29p ad=29p ps=200.6u pd=200.6u
XCBn    g_n     a       cap_cmim w=63.2u l=63.2u
XRBn    nq      g_n     vss     rhigh w=0.5u l=30.86u
* Miller 3 pF with a 1 kOhm zero resistor
XCCn    m_n     a       cap_cmim w=44.7u l=44.7u
XRZn    out_n   m_n     vss     rppd w=2u l=7.69u

* ------------------------------------------------------------------------------
* Common-mode feedback
* ------------------------------------------------------------------------------

XRMP    out_p   cms     vss     rppd w=0.5u l=389u
XRMN    out_n   cms     vss     rppd w=0.5u l=389u
XCMP    out_p   cms     cap_cmim w=18.3u l=18.3u
XCMN    out_n   cms     cap_cmim w=18.3u l=18.3u
XMCT    ctail   ibias   vss     vss     sg13_hv_nmos w=40u l=2u ng=4 as=11.6p ad=11.6p ps=80.58u pd=80.58u
XRGC    cms     cin     vss     rppd w=2u l=1u
XMC1    pcm     cin     ctail   vss     sg13_hv_nmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMC2    vdd     vcm     ctail   vss     sg13_hv_nmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
* a third of a load, 10 uA
XMCD    pcm     pcm     vdd     vdd     sg13_hv_pmos w=8u l=2u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

XCWGp   vg_p    vss     cparasitic c=100f
XCWGn   vg_n    vss     cparasitic c=100f
XCWOp   out_p   vss     cparasitic c=50f
XCWOn   out_n   vss     cparasitic c=50f

.ends combiner
