* a drawn core in extraction names: input device, sink, Rp in two segments
.subckt core in fb csa_out pz vref vdd vss
XM1 vdd in xcsa_fold vdd sg13_hv_pmos w=10u l=0.45u ng=1 m=320
XM6 xcsa_sdeg xcsa_vbn xcsa_fold vss sg13_hv_nmos w=20u l=2u ng=1 m=105
X7 pz net_1_2_3 vss rppd l=60u w=0.5u
X8 net_1_2_3 vref vss rppd l=60u w=0.5u
X9 fb pz cap_cmim l=8u w=8u
.ends core
