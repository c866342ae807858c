* ----------------------------------------------------------------------------
* shaper_pulse.sp    20 fC response of the shaper from the pz network
* ----------------------------------------------------------------------------
* pz sees M x Q = 200 fC in 1 ns, what the conveyor delivers once the CSA's
* 2 us pole is cancelled. Figures: peak (mV/fC), peaking time from the
* injection, undershoot over 20 us, supply current before the pulse.

* ----------------------------------------------------------------------------
* Corner (tt; the other corners swap these five lines)
* ----------------------------------------------------------------------------
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vsup = 3.3
.temp 27

.include ../../cells/shaper.spice
.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supply, bias, reference
* ----------------------------------------------------------------------------
Vsup  vsup  0     {vsup}
Rsup  vsup  vdd   1
Iib   vdd   ib    10u
Vref  vr    0     0.8
Rref  vr    vref  100
Cref  vref  0     100p

* ----------------------------------------------------------------------------
* pz network as the core draws it (CSA output: low-impedance follower)
* ----------------------------------------------------------------------------
Vcsa  csa   0     1.0
* Cz 1 pF: ten 0.1 pF units
XCz0  csa   pz       cap_cmim  w=8.12u   l=8.12u         m=1
XCz1  csa   pz       cap_cmim  w=8.12u   l=8.12u         m=1
XCz2  csa   pz       cap_cmim  w=8.12u   l=8.12u         m=1
XCz3  csa   pz       cap_cmim  w=8.12u   l=8.12u         m=1
XCz4  csa   pz       cap_cmim  w=8.12u   l=8.12u         m=1
XCz5  csa   pz       cap_cmim  w=8.12u   l=8.12u         m=1
XCz6  csa   pz       cap_cmim  w=8.12u   l=8.12u         m=1
XCz7  csa   pz       cap_cmim  w=8.12u   l=8.12u         m=1
XCz8  csa   pz       cap_cmim  w=8.12u   l=8.12u         m=1
XCz9  csa   pz       cap_cmim  w=8.12u   l=8.12u         m=1
XCp   pz    0        cap_cmim  w=21.55u  l=21.55u        m=1  $ 0.70 pF
XRp   pz    vref  0  rppd      w=0.5u    l=121.8u   b=0  m=1  $ 62 kohm

* ----------------------------------------------------------------------------
* Charge: 20 fC x M = 10, 200 fC in 1 ns at t = 1 us
* ----------------------------------------------------------------------------
Iinj  0     pz    pulse(0 200u 1u 0.1n 0.1n 0.9n 1)

* ----------------------------------------------------------------------------
* Shaper and aout loads (comparator gate pair, test point)
* ----------------------------------------------------------------------------
*       pz   aout  vref  vdd  vss  ib_shp  out  fb
xshp    pz   aout  vref  vdd  0    ib      oa   oa   shaper
Ccmp  aout  0     0.3p
Ctp   aout  0     0.5p

.tran 1n 21u
.control
run
meas tran isup avg i(vsup) from=0.6u to=0.95u
meas tran base avg v(aout) from=0.6u to=0.95u
meas tran vpk  max v(aout) from=1u to=3u
meas tran tpk  max_at v(aout) from=1u to=3u
meas tran vmin min v(aout) from=1.2u to=21u
let pk  = (vpk - base)*1e3/20
* injection time: middle of the 1 ns pulse
let tp  = (tpk - 1.0005u)*1e9
let us  = 100*(base - vmin)/(vpk - base)
* supply current: the op-amp with its 10 uA bias, both from vdd
let ia  = -isup*1e3
let off = (base - 0.8)*1e3
echo "pulse.peak_mv_fc = $&pk"
echo "pulse.peaking_ns = $&tp"
echo "pulse.undershoot_pct = $&us"
echo "pulse.baseline_offset_mv = $&off"
echo "opamp.supply_ma = $&ia"
.endc
.end
