* ----------------------------------------------------------------------------
* netlist_old.spice    a small mirror, as drawn first
* ----------------------------------------------------------------------------
.subckt mirror in out vdd vss
XM1 in in vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XM2 out in vss vss sg13_hv_nmos w=4u l=2u
+ ng=1 m=1
XR1 vdd in vss rppd w=0.5u l=10u m=1 b=0
.ends
