* ==============================================================================
* coil.spice    bench model of the pick-up coil
* ==============================================================================

* EMF = n A dB/dt with n A = 32e-6 m2 and the field in mT, floating behind
* 2 x 10 kOhm; it takes its DC level from the channel's coil inputs
.subckt coil coil_p coil_n field sens=1

Gf    0   slope field 0 1m
Lf    slope 0 32u
Ef    emf_p emf_n slope 0 {sens}
Rp    emf_p coil_p 10k
Rn    emf_n coil_n 10k
Cp    coil_p 0 0.5p
Cn    coil_n 0 0.5p

.ends coil
