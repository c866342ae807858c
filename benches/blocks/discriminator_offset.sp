* ----------------------------------------------------------------------------
* discriminator_offset.sp    input offset of the discriminator, one seed
* ----------------------------------------------------------------------------
* Device mismatch draw set by the seed below; run once per seed and take the
* spread of the rising trip minus vth. Ramp 0.825 -> 0.845 V in 10 us.

* ----------------------------------------------------------------------------
* models and corner
* ----------------------------------------------------------------------------
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt_mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib   res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib   cap_typ
.param vsup = 3.3
.temp 27
.option seed = 1
.include ../../build/cells/discriminator.spice

* ----------------------------------------------------------------------------
* supplies and bias
* ----------------------------------------------------------------------------
vsup   sup    0      {vsup}
rvdd   sup    vdd    1
rvss   vss    0      1
iib    vdd    ib     10u
ihys   vdd    ihyst  1u
vvth   vths   0      0.835
rvth   vths   vth    1k

* ----------------------------------------------------------------------------
* stimulus and load
* ----------------------------------------------------------------------------
vaout  as     0      pwl(0 0.825  1u 0.825  11u 0.845)
raout  as     aout   1k
cload  dout   0      1p

xdut   aout vth ihyst dout vdd vss ib vss  discriminator

.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* rising trip
* ----------------------------------------------------------------------------
.control
tran 1n 11u 0 1n
let half = v(sup)[0]/2
meas tran trise find v(as) when v(dout)=$&half rise=1
let dr = (trise - 0.835)*1e3
echo "RESULT rise-vth/mV" $&dr
.endc
.end
