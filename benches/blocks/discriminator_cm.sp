* ----------------------------------------------------------------------------
* discriminator_cm.sp    trip points over the input common mode
* ----------------------------------------------------------------------------
* vth at 0.75, 0.815, 1.20, 1.50 and 1.80 V; aout ramps from vth - 30 mV to
* vth + 30 mV and back in 2 x 15 us; ihyst = 1 uA.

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
rvss   vss    0      1
iib    vdd    ib     10u
ihys   vdd    ihyst  1u
vvth   vths   0      0.835
rvth   vths   vth    1k

* ----------------------------------------------------------------------------
* stimulus and load
* ----------------------------------------------------------------------------
* aout follows vth with a triangular offset
vramp  as     vths   pwl(0 -0.03  1u -0.03  16u 0.03  31u -0.03  32u -0.03)
raout  as     aout   1k
cload  dout   0      1p

xdut   aout vth ihyst dout vdd vss ib vss  discriminator

.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* sweep of vth
* ----------------------------------------------------------------------------
.control
let vt = vector(5)
let vt[0] = 0.75
let vt[1] = 0.815
let vt[2] = 1.2
let vt[3] = 1.5
let vt[4] = 1.8
let k = 0
while k < 5
  let vtk = vt[k]
  alter vvth dc = $&vtk
  tran 1n 32u 0 1n
  let half = v(sup)[0]/2
  let dv = v(as) - v(vths)
  meas tran trise find dv when v(dout)=$&half rise=1
  meas tran tfall find dv when v(dout)=$&half fall=1
  let dr = trise*1e3
  let hy = (trise - tfall)*1e3
  let hi = v(dout) gt half
  let n = length(hi)
  let edges = mean(abs(hi[1,n-1] - hi[0,n-2]))*(n-1)
  echo "RESULT vth" $&vtk "rise-vth/mV" $&dr "hyst/mV" $&hy "edges" $&edges
  let k = k + 1
end
.endc
.end
