* ==============================================================================
* demodulator.spice    passive chopper after the Hall amplifier
* ==============================================================================

.subckt demodulator in_p in_n out_p out_n d1 d1_b d2 d2_b

* The block has no supply pins, so it holds pmos switches only. Each well is
* tied to its in_* side, a low-impedance amplifier output, so no body effect
* and no substrate tie are needed. The nmos gate phases d1 and d2 drive
* half-size dummies that take back the channel charge.

* ------------------------------------------------------------------------------
* Straight switches, d1
* ------------------------------------------------------------------------------

* Ron under 0.5 kOhm at tt, below 1 % of R1
XMsp   out_p  d1_b  in_p   in_p  sg13_hv_pmos w=40u l=0.45u ng=4 as=11.6p ad=11.6p ps=80.6u pd=80.6u
XMsn   out_n  d1_b  in_n   in_n  sg13_hv_pmos w=40u l=0.45u ng=4 as=11.6p ad=11.6p ps=80.6u pd=80.6u

* ------------------------------------------------------------------------------
* Crossed switches, d2
* ------------------------------------------------------------------------------

XMcp   out_n  d2_b  in_p   in_p  sg13_hv_pmos w=40u l=0.45u ng=4 as=11.6p ad=11.6p ps=80.6u pd=80.6u
XMcn   out_p  d2_b  in_n   in_n  sg13_hv_pmos w=40u l=0.45u ng=4 as=11.6p ad=11.6p ps=80.6u pd=80.6u

* ------------------------------------------------------------------------------
* Charge dummies
* ------------------------------------------------------------------------------

* half width, source and drain on the out_* side, same well as the switch
XMdsp  out_p  d1    out_p  in_p  sg13_hv_pmos w=20u l=0.45u ng=2 as=5.8p ad=5.8p ps=40.6u pd=40.6u
XMdsn  out_n  d1    out_n  in_n  sg13_hv_pmos w=20u l=0.45u ng=2 as=5.8p ad=5.8p ps=40.6u pd=40.6u
XMdcp  out_n  d2    out_n  in_p  sg13_hv_pmos w=20u l=0.45u ng=2 as=5.8p ad=5.8p ps=40.6u pd=40.6u
XMdcn  out_p  d2    out_p  in_n  sg13_hv_pmos w=20u l=0.45u ng=2 as=5.8p ad=5.8p ps=40.6u pd=40.6u

.ends demodulator
