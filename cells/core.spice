* ----------------------------------------------------------------------------
* core.spice    charge amplifier, current conveyor and pole-zero network
* ----------------------------------------------------------------------------
.include ../build/cells/csa.spice
.include ../build/cells/conveyor.spice

.subckt core in fb csa_out pz vref vdd vss ib_csa ib_conv
*           in  fb  out      vdd  vss  ib
xcsa        in  fb  csa_out  vdd  vss  ib_csa   csa
*           sense  in  pz   vdd  vss  ib
xconveyor   fb     in  pz   vdd  vss  ib_conv  conveyor
xnetwork    fb  pz  vref vss  pz_network
.ends core

* ----------------------------------------------------------------------------
* Pole-zero network
* ----------------------------------------------------------------------------
.subckt pz_network csa_out pz vref vss

* Cz: ten copies of the Cf unit, so that Cz/Cf = M = 10 holds with the edges
XCz0  csa_out  pz    cap_cmim  w=8.12u   l=8.12u   m=1
XCz1  csa_out  pz    cap_cmim  w=8.12u   l=8.12u   m=1
XCz2  csa_out  pz    cap_cmim  w=8.12u   l=8.12u   m=1
XCz3  csa_out  pz    cap_cmim  w=8.12u   l=8.12u   m=1
XCz4  csa_out  pz    cap_cmim  w=8.12u   l=8.12u   m=1
XCz5  csa_out  pz    cap_cmim  w=8.12u   l=8.12u   m=1
XCz6  csa_out  pz    cap_cmim  w=8.12u   l=8.12u   m=1
XCz7  csa_out  pz    cap_cmim  w=8.12u   l=8.12u   m=1
XCz8  csa_out  pz    cap_cmim  w=8.12u   l=8.12u   m=1
XCz9  csa_out  pz    cap_cmim  w=8.12u   l=8.12u   m=1

* Cp 0.47 pF: with the 0.24 pF that Cz's bottom plates and the drawn wiring
* put on pz, 0.71 pF as before the layout, which with Rp sets the shaper's
* first pole (43 ns) and Cz/(Cz + Cp) the gain
XCp   pz       vss   cap_cmim  w=17.65u  l=17.65u  m=1

* Rp 62 kohm to vref: carries out2, which cancels the 2 us pole
XRp   pz       vref  vss  rppd  w=0.5u  l=121.8u  m=1  b=0

.ends pz_network
