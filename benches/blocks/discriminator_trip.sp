* ----------------------------------------------------------------------------
* discriminator_trip.sp    trip points of the discriminator
* ----------------------------------------------------------------------------
* Ramp of aout 0.80 -> 0.87 -> 0.80 V at 3.5 mV/us through vth = 0.835 V,
* for ihyst 0, 1, 5 uA.
* Trip points are read at the ideal sources behind the 1 kohm resistors (the
* pins carry coupling kicks at the dout edge); more than one
* rising and one falling edge of dout per sweep is chatter.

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
ihys   vdd    ihyst  0
vvth   vths   0      0.835
rvth   vths   vth    1k

* ----------------------------------------------------------------------------
* stimulus and load
* ----------------------------------------------------------------------------
vaout  as     0      pwl(0 0.8  2u 0.8  22u 0.87  42u 0.8  44u 0.8)
raout  as     aout   1k
cload  dout   0      1p

xdut   aout vth ihyst dout vdd vss ib vss  discriminator

.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* sweep of ihyst
* ----------------------------------------------------------------------------
.control
let ih = vector(3)
let ih[0] = 0
let ih[1] = 1u
let ih[2] = 5u
let k = 0
while k < 3
  let ihk = ih[k]
  alter ihys dc = $&ihk
  tran 1n 44u 0 1n
  let half = v(sup)[0]/2
  meas tran trise find v(as) when v(dout)=$&half rise=1
  meas tran tfall find v(as) when v(dout)=$&half fall=1
  meas tran vthp  find v(vths) at=22u
  let hi = v(dout) gt half
  let n = length(hi)
  let edges = mean(abs(hi[1,n-1] - hi[0,n-2]))*(n-1)
  let dr = (trise - vthp)*1e3
  let hy = (trise - tfall)*1e3
  echo "RESULT ihyst" $&ihk "rise-vth/mV" $&dr "hyst/mV" $&hy "rise/V" $&trise "fall/V" $&tfall "edges" $&edges
  let k = k + 1
end
.endc
.end
