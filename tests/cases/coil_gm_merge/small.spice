* small, extracted by Magic
.subckt small vdd vss in out a b
X0 out in vdd vdd sg13_hv_pmos ad=2p pd=10u as=1p ps=5u w=10u l=1u pre_layout=0
X1 vdd in out vdd sg13_hv_pmos ad=4p pd=20u as=6p ps=30u w=10u l=1u pre_layout=0
X2 vss vss vss vss sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u pre_layout=0
X3 a n1 vss rppd l=10u w=1u b=0
X4 n1 n2 vss rppd l=20u w=1u b=0
X5 n2 b vss rppd l=10u w=1u b=0
C0 n1 vss 4e-15
C1 body1 vss 8e-15
C2 body1 a 1e-17
C3 body1 n1 1e-17
C4 body2 vss 8e-15
C5 body2 n1 1e-17
C6 body2 n2 1e-17
C7 body3 vss 8e-15
C8 body3 n2 1e-17
C9 body3 b 1e-17
C10 out n2 2e-15
C11 out vss 5e-15
Rfloat0 body1 0 1e15
Rfloat1 body2 0 1e15
Rfloat2 body3 0 1e15
.ends small
