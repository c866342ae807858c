* ----------------------------------------------------------------------------
* discriminator_pulse.sp    pulse response and delay of the discriminator
* ----------------------------------------------------------------------------
* aout carries three CR-RC2 pulses peaking 100 ns after their start, with
* peaks at vth + 5 mV, + 50 mV and + 900 mV, a 10 mV overdrive step, and a
* pulse of vth + 2 mV (above vth for 46 ns). Each must give exactly one dout
* pulse; ihyst = 1 uA, vth = 0.835 V.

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
* p(t0, a): CR-RC2 pulse of peak a, 100 ns after t0
.func p(t0, a) {a * ((time - t0) > 0) * ((time - t0)/100n)**2 * exp(2 - 2*(time - t0)/100n)}
.param tp1 = 1u  tp2 = 4u  tp3 = 7u  tst = 12u  tp5 = 14u
baout  as     0      v = 0.8 + p(tp1, 0.040) + p(tp2, 0.085) + p(tp3, 0.935) + p(tp5, 0.037)
+                        + 0.045 * ((time - tst) > 0) * ((time - tst - 1n) < 500n)
+                          * min(1, (time - tst)/1n)
raout  as     aout   1k
cload  dout   0      1p

xdut   aout vth ihyst dout vdd vss ib vss  discriminator

.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* delays, edges and pulse count
* ----------------------------------------------------------------------------
.control
tran 0.2n 15u 0 1n
let half = v(sup)[0]/2
let v10  = v(sup)[0]*0.1
let v90  = v(sup)[0]*0.9
let vt   = 0.835
let k = 1
while k < 6
  meas tran td_r when v(dout)=$&half rise=$&k
  meas tran td_f when v(dout)=$&half fall=$&k
  meas tran ta_r when v(aout)=$&vt rise=$&k
  meas tran ta_f when v(aout)=$&vt fall=$&k
  let dr = (td_r - ta_r)*1e9
  let df = (td_f - ta_f)*1e9
  let wd = (td_f - td_r)*1e9
  echo "RESULT pulse" $&k "rise_delay/ns" $&dr "fall_delay/ns" $&df "dout_width/ns" $&wd
  let k = k + 1
end
meas tran tr10 when v(dout)=$&v10 rise=3
meas tran tr90 when v(dout)=$&v90 rise=3
meas tran tf90 when v(dout)=$&v90 fall=3
meas tran tf10 when v(dout)=$&v10 fall=3
let trise = (tr90 - tr10)*1e9
let tfall = (tf10 - tf90)*1e9
meas tran vmax max v(dout)
meas tran vmin min v(dout)
meas tran vddmin min v(vdd)
meas tran vssmax max v(vss)
echo "RESULT edges 10-90/ns rise" $&trise "fall" $&tfall
echo "RESULT dout max" $&vmax "min" $&vmin "vdd pin min" $&vddmin "vss pin max" $&vssmax
let hi = v(dout) gt half
let n = length(hi)
let edges = mean(abs(hi[1,n-1] - hi[0,n-2]))*(n-1)
echo "RESULT dout edges" $&edges "(10 expected)"
.endc
.end
