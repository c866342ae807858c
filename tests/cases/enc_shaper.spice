* a drawn shaper in extraction names: op-amp device, its bias resistor, Rs1 in two segments, the low-pass
.subckt shaper pz aout vref vdd vss ib_shp out fb
XM3 xopamp_x inn xopamp_tail xopamp_tail sg13_hv_pmos w=20u l=2u ng=1 m=24
X20 net_1_2_3 pz vss rppd l=29.99u w=0.5u
X21 net_1_2_3 xnetwork_n1 vss rppd l=29.99u w=0.5u
X30 fb aout vss rppd l=3.78u w=1u
X40 xopamp_pb net_5_6_7 vss rhigh l=20.5u w=0.5u
.ends
