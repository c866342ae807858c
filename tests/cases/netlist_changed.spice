* ----------------------------------------------------------------------------
* netlist_changed.spice    the mirror with a size and a net changed
* ----------------------------------------------------------------------------
.subckt mirror in out vdd vss
XM1 in in vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XM2 out in vss vss sg13_hv_nmos w=8u l=2u ng=1 m=1
XR1 vdd net1 vss rppd w=0.5u l=10u m=1 b=0
.ends
