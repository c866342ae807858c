* ----------------------------------------------------------------------------
* core_trip.sp    restore trip against the baseline and the ceiling
* ----------------------------------------------------------------------------
* Run at another corner or crossing by changing the four .lib sections, vsup
* and .temp below.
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
* Detector and stimulus
* ----------------------------------------------------------------------------
* 1 pC at 70 us drives csa_out to its ceiling. From 90 us a current ramp of
* 5 nA/us out of in lifts csa_out slowly through the restore trip.
cdet   in     0       20p
iq     in     0       pwl(0 0 70u 0 70.0005u 1m 70.001u 1m 70.0015u 0
+                             90u 0 120u 150n)
xcore  in csa_out csa_out pz vref vdd 0 ib_csa ib_conv core

.save v(csa_out) v(in) v(xcore.xconveyor.restore_gate) v(xcore.xconveyor.recovery_gate)
.options method=gear reltol=1e-4
.control
tran 1n 120u uic
meas tran base      avg v(csa_out) from=85u to=90u
meas tran ceiling   max v(csa_out) from=70u to=72u
meas tran restore_g find v(xcore.xconveyor.restore_gate) at=89u
meas tran recover_g find v(xcore.xconveyor.recovery_gate) at=89u
meas tran t_restore when v(xcore.xconveyor.restore_gate)=1.5 fall=1 from=90u to=120u
meas tran trip     find v(csa_out) at=t_restore
let above_base    = trip - base
let under_ceiling = ceiling - trip
print base ceiling trip above_base under_ceiling restore_g recover_g
.endc
.end
