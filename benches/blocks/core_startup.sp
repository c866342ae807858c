* ----------------------------------------------------------------------------
* core_startup.sp    start-up, quiescent point and restore path of the core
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
* Detector and charges pulled out of in: 5 fC, 1 pC, then 5 fC
* ----------------------------------------------------------------------------
cdet   in     0       20p
iq     in     0       pwl(0 0 110u 0 110.0005u 5u 110.001u 5u 110.0015u 0
+                             130u 0 130.0005u 1m 130.001u 1m 130.0015u 0
+                             140u 0 140.0005u 5u 140.001u 5u 140.0015u 0)
xcore  in csa_out csa_out pz vref vdd 0 ib_csa ib_conv core

.save all @n.xcore.xconveyor.xmo1.nsg13_hv_pmos[ids] @n.xcore.xconveyor.xmbal.nsg13_hv_nmos[ids]
+ @n.xcore.xconveyor.xmrl.nsg13_hv_pmos[ids] @n.xcore.xconveyor.xmds.nsg13_hv_nmos[ids]
+ @n.xcore.xcsa.xm1a.nsg13_hv_pmos[ids] @n.xcore.xcsa.xmpl.nsg13_hv_pmos[ids] @n.xcore.xcsa.xmofs.nsg13_hv_nmos[ids]
.options method=gear reltol=1e-4
.control
tran 1n 160u uic
* quiescent point, 99 us after the ramp
meas tran base     find v(csa_out) at=109u
meas tran vin      find v(in)      at=109u
meas tran isup     find i(vsup)    at=109u
meas tran iout1    find @n.xcore.xconveyor.xmo1.nsg13_hv_pmos[ids]  at=109u
meas tran ibal     find @n.xcore.xconveyor.xmbal.nsg13_hv_nmos[ids] at=109u
meas tran irest    find @n.xcore.xconveyor.xmrl.nsg13_hv_pmos[ids]  at=109u
meas tran irecov   find @n.xcore.xconveyor.xmds.nsg13_hv_nmos[ids]  at=109u
meas tran iin1     find @n.xcore.xcsa.xm1a.nsg13_hv_pmos[ids]       at=109u
meas tran iload    find @n.xcore.xcsa.xmpl.nsg13_hv_pmos[ids]       at=109u
meas tran ifol     find @n.xcore.xcsa.xmofs.nsg13_hv_nmos[ids]      at=109u
let dev = abs(v(csa_out) - base)
meas tran settle_s when dev=1m cross=last from=1u to=109u
* top of csa_out while the restore path drives in
meas tran vtop    max v(csa_out) from=14u to=20u
* normal step after start-up
meas tran top5a   max v(csa_out) from=110u to=112u
* 1 pC: restore on and off
meas tran rest_on  when v(xcore.xconveyor.restore_gate)=1.5 fall=1 from=130u to=139u
meas tran rest_off when v(xcore.xconveyor.restore_gate)=1.5 rise=1 from=130u to=139u
meas tran pre5b   find v(csa_out) at=139.9u
meas tran top5b   max v(csa_out) from=140u to=142u
let startup_us = settle_s*1e6
let step5a_mv  = (top5a - base)*1e3
let clear_ns   = (rest_off - 130u)*1e9
let step5b_mv  = (top5b - pre5b)*1e3
let offset5b_mv = (pre5b - base)*1e3
let isup_ma    = -isup*1e3
let swing_v    = vtop - base
let iinput_ma  = iin1*8e3
print startup_us step5a_mv clear_ns step5b_mv offset5b_mv
print base vtop swing_v vin isup_ma iinput_ma iload ifol iout1 ibal irest irecov
.endc
.end
