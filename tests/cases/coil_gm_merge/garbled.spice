* small, extracted by Magic
.subckt small vdd vss in out a b
X0 out in vdd vdd sg13_hv_pmos ad=2p pd=10u as=1p ps=5u w=10u l=1u pre_layout=0
X1 vdd in out vdd nokit_pmos ad=4p pd=20u as=6p ps=30u w=10u l=1u
X3 a b vss rppd l=10u w=1u b=0
C0 out vss 5e-15
.ends small
