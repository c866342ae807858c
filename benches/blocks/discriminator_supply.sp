* ----------------------------------------------------------------------------
* discriminator_supply.sp    supply current of the discriminator
* ----------------------------------------------------------------------------
* Current out of the vss pin (all of the cell's current, ib and ihyst
* included), averaged with dout low (aout = 0.80 V) and with dout high
* (aout = 0.90 V), after settling; ihyst = 1 uA.

* ----------------------------------------------------------------------------
* models and corner
* ----------------------------------------------------------------------------
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib   res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib   cap_typ
.param vsup = 3.3
.temp 27
.include ../../build/cells/discriminator.spice

* ----------------------------------------------------------------------------
* supplies and bias
* ----------------------------------------------------------------------------
vsup   sup    0      {vsup}
rvdd   sup    vdd    1
vimeas vssm   0      0
rvss   vss    vssm   1
iib    vdd    ib     10u
ihys   vdd    ihyst  1u
vvth   vths   0      0.835
rvth   vths   vth    1k

* ----------------------------------------------------------------------------
* stimulus and load
* ----------------------------------------------------------------------------
vaout  as     0      pwl(0 0.8  5u 0.8  5.01u 0.9)
raout  as     aout   1k
cload  dout   0      1p

xdut   aout vth ihyst dout vdd vss ib vss  discriminator

.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* averages
* ----------------------------------------------------------------------------
.control
tran 1n 10u 0 1n
meas tran ilow  avg i(vimeas) from=3u to=5u
meas tran ihigh avg i(vimeas) from=8u to=10u
meas tran vdout find v(dout) at=10u
let il = ilow*1e6
let ih = ihigh*1e6
echo "RESULT supply/uA dout low" $&il "dout high" $&ih "dout at end" $&vdout
.endc
.end
