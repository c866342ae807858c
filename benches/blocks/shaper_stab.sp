* ----------------------------------------------------------------------------
* shaper_stab.sp    loop gain of the Sallen-Key stage by Tian's probe
* ----------------------------------------------------------------------------
* The probe (ideal, bench only) sits between the op-amp output and all that
* it drives, the feedback network and the aout low-pass, so the stage is
* built here from the shaper cell's own subcircuits, with the pz network of
* the core and the aout loads in place.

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
XCp   pz    0        cap_cmim  w=21.55u  l=21.55u        m=1
XRp   pz    vref  0  rppd      w=0.5u    l=121.8u   b=0  m=1

* ----------------------------------------------------------------------------
* Sallen-Key stage and low-pass of the shaper cell
* ----------------------------------------------------------------------------
*       pz   aout  vref  vdd  vss  ib_shp  out  fb
xshp    pz   aout  vref  vdd  0    ib      oa   load  shaper

* ----------------------------------------------------------------------------
* aout loads: comparator gate pair, test point
* ----------------------------------------------------------------------------
Ccmp  aout  0     0.3p
Ctp   aout  0     0.5p

* ----------------------------------------------------------------------------
* Tian probe: oa drives, load feeds the network and the low-pass
* ----------------------------------------------------------------------------
Vti   load  oa    dc 0 ac 0
Iti   0     load  dc 0 ac 0

.control
set units=degrees
alter vti acmag=1
alter iti acmag=0
ac dec 40 1k 2g
let vxu = v(load)
let ixu = vti#branch
alter vti acmag=0
alter iti acmag=1
ac dec 40 1k 2g
let vxv = v(load)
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
