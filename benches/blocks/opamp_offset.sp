* ----------------------------------------------------------------------------
* opamp_offset.sp    shaper baseline offset for one mismatch sample
* ----------------------------------------------------------------------------
* One draw per run: the seed below is changed from run to run and the
* spread is taken over the runs. The offset at aout is the op-amp's input
* offset times the stage gain.

* ----------------------------------------------------------------------------
* Corner (tt with mismatch)
* ----------------------------------------------------------------------------
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt_mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ_mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ_mismatch
.param vsup = 3.3
.temp 27
.option seed=1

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
* Shaper and aout loads
* ----------------------------------------------------------------------------
*       pz   aout  vref  vdd  vss  ib_shp  out  fb
xshp    pz   aout  vref  vdd  0    ib      oa   oa   shaper
Ccmp  aout  0     0.3p
Ctp   aout  0     0.5p

.control
op
let off = (v(aout) - v(vref))*1e3
let vos = off/3.0
echo "offset.aout_mv = $&off"
echo "offset.input_mv = $&vos"
.endc
.end
