* ----------------------------------------------------------------------------
* netlist_redrawn.spice    the same mirror, lines in another order
* ----------------------------------------------------------------------------
**.subckt mirror in out vdd vss
XR1 vdd in vss rppd b=0 m=1 w=0.5u l=10u
XM2 out in vss vss sg13_hv_nmos m=1 ng=1 l=2u w=4u
XM1 in in vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1
**.ends
