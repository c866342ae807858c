* ----------------------------------------------------------------------------
* shaper_lin.sp    linearity of the shaper peak, 1 to 80 fC
* ----------------------------------------------------------------------------
* pz sees M x Q (M = 10) in 1 ns. Least-squares line with offset through the
* peaks; INL is the largest residual in % of the top charge's peak, over
* 1 to 60 fC and over 1 to 80 fC.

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
* Charge: M x Q in 1 ns at t = 1 us (amplitude set by the control loop)
* ----------------------------------------------------------------------------
Iinj  0     pz    pulse(0 10u 1u 0.1n 0.1n 0.9n 1)

* ----------------------------------------------------------------------------
* Shaper and aout loads (comparator gate pair, test point)
* ----------------------------------------------------------------------------
*       pz   aout  vref  vdd  vss  ib_shp  out  fb
xshp    pz   aout  vref  vdd  0    ib      oa   oa   shaper
Ccmp  aout  0     0.3p
Ctp   aout  0     0.5p

.control
* peaks are kept in the const plot; each tran opens a plot of its own
setplot const
let q  = vector(9)
let pk = vector(9)
let k  = 0
foreach qf 1 2 5 10 20 30 40 60 80
  let amp = $qf*1e-14/1e-9
  alter @iinj[pulse] = [ 0 $&amp 1u 0.1n 0.1n 0.9n 1 ]
  tran 1n 2.5u
  meas tran base avg v(aout) from=0.6u to=0.95u
  meas tran vpk  max v(aout) from=1u to=2.5u
  let p = (vpk - base)*1e3
  set pmv = "$&p"
  echo "q_fc = $qf peak_mv = $pmv"
  setplot const
  let q[k]  = $qf
  let pk[k] = $pmv
  let k = k + 1
end
* least-squares line with offset, 1 to 60 fC
let x   = q[0,7]
let y   = pk[0,7]
let b   = (mean(x*y) - mean(x)*mean(y))/(mean(x*x) - mean(x)*mean(x))
let a   = mean(y) - b*mean(x)
let inl = 100*vecmax(abs(y - a - b*x))/y[7]
echo "linearity.gain_mv_fc = $&b"
echo "linearity.inl_pct = $&inl"
* the same over 1 to 80 fC
let x   = q[0,8]
let y   = pk[0,8]
let b   = (mean(x*y) - mean(x)*mean(y))/(mean(x*x) - mean(x)*mean(x))
let a   = mean(y) - b*mean(x)
let inl = 100*vecmax(abs(y - a - b*x))/y[8]
echo "linearity.inl80_pct = $&inl"
.endc
.end
