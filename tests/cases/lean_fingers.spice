* four fingers of one device in both orientations, a dummy and wiring
.subckt cell a b g vdd vss
X0 a g vdd vdd sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=10u l=0.45u pre_layout=0
X1 vdd g a vdd sg13_hv_pmos ad=3p pd=8u as=1p ps=4u w=10u l=0.45u pre_layout=0
X2 a g vdd vdd sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=10u l=0.45u pre_layout=0
X3 b g vdd vdd sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=5u l=0.45u pre_layout=0
X4 vdd vdd vdd vdd sg13_hv_pmos ad=1p pd=4u as=1n ps=1m w=10u l=0.45u pre_layout=0
X5 vss vss cap_cmim l=8u w=8u
X6 a n1 vss rppd l=20u w=0.5u
Cw0 a b 2e-15
Cw1 a g 5e-17
Rfloat0 n1 0 1e15
Rfloat1 n9 0 1e15
.ends cell
