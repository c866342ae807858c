* ----------------------------------------------------------------------------
* shaper_stab.sp    loop gain of the Sallen-Key stage by Tian's probe
* ----------------------------------------------------------------------------
* The probe (ideal, bench only) sits between the op-amp output and aout, so
* the stage is built here from the same devices as the shaper cell, with the
* pz network of the core and the aout loads in place.

* ----------------------------------------------------------------------------
* Corner (tt; the other corners swap these five lines)
* ----------------------------------------------------------------------------
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vsup = 3.3
.temp 27

.include ../../build/cells/opamp.spice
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
XCp   pz    0        cap_cmim  w=21.55u  l=21.55u        m=1
XRp   pz    vref  0  rppd      w=0.5u    l=121.8u   b=0  m=1

* ----------------------------------------------------------------------------
* Sallen-Key stage, devices as in the shaper cell
* ----------------------------------------------------------------------------
*       inp   inn   out   vdd   vss   ib
xopamp  inp   inn   oa    vdd   0     ib    opamp
XRs1  pz    n1    0  rppd      w=0.5u    l=92.28u   b=0  m=1
XRs2  n1    inp   0  rppd      w=0.5u    l=92.28u   b=0  m=1
XCs1  n1    aout     cap_cmim  w=17.05u  l=17.05u        m=1
XCs2  inp   vref     cap_cmim  w=22.38u  l=22.38u        m=1
XRf1  aout  inn   0  rppd      w=0.5u    l=40.65u   b=0  m=1
XRf2  inn   vref  0  rppd      w=0.5u    l=19.42u   b=0  m=1
XCf   aout  inn      cap_cmim  w=8.89u   l=8.89u         m=1

* ----------------------------------------------------------------------------
* aout loads: comparator gate pair, test point
* ----------------------------------------------------------------------------
Ccmp  aout  0     0.3p
Ctp   aout  0     0.5p

* ----------------------------------------------------------------------------
* Tian probe: aout is the load side, oa the driver
* ----------------------------------------------------------------------------
Vti   aout  oa    dc 0 ac 0
Iti   0     aout  dc 0 ac 0

.control
set units=degrees
alter vti acmag=1
alter iti acmag=0
ac dec 40 1k 2g
let vxu = v(aout)
let ixu = vti#branch
alter vti acmag=0
alter iti acmag=1
ac dec 40 1k 2g
let vxv = v(aout)
let ixv = vti#branch
let tl = -1/(1-1/(2*(ac1.ixu*vxv-ac1.vxu*ixv)+ac1.vxu+ixv))
let tdb = db(tl)
let tph = ph(tl)
meas ac t0 find tdb at=1k
meas ac fc when tdb=0
meas ac phc find tph at=fc
let pm = 180 + phc
let fcm = fc/1e6
echo "stability.loop_gain_db = $&t0"
echo "stability.crossover_mhz = $&fcm"
echo "stability.shaper_pm_deg = $&pm"
.endc
.end
