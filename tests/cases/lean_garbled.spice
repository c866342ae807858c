* a line that is no device
.subckt cell a b
X0 a b sg13_hv_pmos w=1u
Q1 a b c npn
.ends cell
