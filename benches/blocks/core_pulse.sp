* ----------------------------------------------------------------------------
* core_pulse.sp    charge steps, decay and pole-zero cancellation at pz
* ----------------------------------------------------------------------------
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../cells/core.spice
.param vsup=3.3
.temp 27

* ----------------------------------------------------------------------------
* Supply, bias and reference, ramped from 0 in 10 us
* ----------------------------------------------------------------------------
vsup   vs     0       pwl(0 0 10u {vsup})
rsup   vs     vdd     1
ibc    vdd    ib_csa  pwl(0 0 10u 10u)
ibv    vdd    ib_conv pwl(0 0 10u 10u)
vref   vr0    0       pwl(0 0 10u 0.8)
rref   vr0    vref    100
cref   vref   0       100p

* ----------------------------------------------------------------------------
* Detector; 20, 1, 60 and 80 fC pulled out of in, each 1 ns wide at half height
* ----------------------------------------------------------------------------
cdet   in     0       20p
iq     in     0       pwl(0 0 120u 0 120.0005u 20u 120.001u 20u 120.0015u 0
+                             140u 0 140.0005u 1u 140.001u 1u 140.0015u 0
+                             160u 0 160.0005u 60u 160.001u 60u 160.0015u 0
+                             180u 0 180.0005u 80u 180.001u 80u 180.0015u 0)
xcore  in csa_out csa_out pz vref vdd 0 ib_csa ib_conv core
* voltage-following observer of pz
epz    pzo    0       pz 0 1

.options method=gear reltol=1e-4
.control
tran 1n 200u uic
meas tran b20  find v(csa_out) at=119.9u
meas tran p20  max  v(csa_out) from=120u to=121u
meas tran b1   find v(csa_out) at=139.9u
meas tran p1   max  v(csa_out) from=140u to=141u
meas tran b60  find v(csa_out) at=159.9u
meas tran p60  max  v(csa_out) from=160u to=161u
meas tran b80  find v(csa_out) at=179.9u
meas tran p80  max  v(csa_out) from=180u to=181u
* decay time constant of the 20 fC step, from 1 and 3 us after the charge
meas tran d1   find v(csa_out) at=121u
meas tran d3   find v(csa_out) at=123u
* pz: peak and the largest excursion of the tail after 1 us
meas tran zb   find v(pzo) at=119.9u
meas tran zpk  max  v(pzo) from=120u to=121u
meas tran zmin min  v(pzo) from=121u to=139u
meas tran zmax max  v(pzo) from=121u to=139u
let step20_mvfc = (p20 - b20)*1e3/20
let step1_mvfc  = (p1 - b1)*1e3
let step60_mvfc = (p60 - b60)*1e3/60
let step80_mvfc = (p80 - b80)*1e3/80
let tau_us      = 2/ln((d1 - b20)/(d3 - b20))
let pz_peak_mv  = (zpk - zb)*1e3
let pz_under_pct = (zb - zmin)/(zpk - zb)*100
let pz_over_pct  = (zmax - zb)/(zpk - zb)*100
print step20_mvfc step1_mvfc step60_mvfc step80_mvfc tau_us
print pz_peak_mv pz_under_pct pz_over_pct
wrdata pulse_out.txt v(csa_out) v(pzo) v(in)
.endc
.end
