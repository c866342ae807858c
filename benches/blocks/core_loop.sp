* ----------------------------------------------------------------------------
* core_loop.sp    phase margin of the charge amplifier's Cf loop
* ----------------------------------------------------------------------------
* Cf sits inside the amplifier cell, so the loop is opened on the core
* itself: a DC servo (through 1 MH) holds in where csa_out sits at its
* baseline vbase, and a 1 F capacitor couples the AC source into in. csa_out
* carries every real load (Cf, conveyor, Cz, Cp, Rp). Loop gain =
* -A(f) x Cf / (Cf + Cdet + Cin), Cin from the input devices' Cgg and the
* input wire estimate.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../cells/core.spice
.param vsup=3.3
.temp 27

* ----------------------------------------------------------------------------
* Supply, bias and reference
* ----------------------------------------------------------------------------
vsup   vs     0       {vsup}
rsup   vs     vdd     1
ibc2   vdd    ibc_b   10u
ibv2   vdd    ibv_b   10u
vref   vr0    0       0.8
rref   vr0    vref    100
cref   vref   0       100p

* ----------------------------------------------------------------------------
* Core with its input held by the servo, AC drive into in
* ----------------------------------------------------------------------------
.param vbase=0.6
esrv   srv    0       vol='{vsup-0.72} + v(csa_b) - {vbase}'
lsrv   srv    inb     1meg
cinj   inb    acn     1
vac    acn    0       dc 0 ac 1
xb     inb csa_b csa_b pz_b vref vdd 0 ibc_b ibv_b core
.nodeset v(inb)={vsup-0.72} v(csa_b)={vbase} v(xb.xcsa.fold)=0.87 v(xb.xcsa.hz)=1.3

.options method=gear reltol=1e-4
.control
op
print v(inb) v(csa_b)
let cin = 60f + @n.xb.xcsa.xm1a.nsg13_hv_pmos[cgg]*8
let beta = 100f/(100f + 20p + cin)
set betav = "$&beta"
ac dec 40 1k 10g
let lg = -v(csa_b)/v(inb)*$betav
let lgdb = db(lg)
let lgph = 180/pi*cph(lg)
meas ac fc when lgdb=0 fall=1
meas ac phc find lgph at=fc
meas ac dc_gain_db find lgdb at=1k
let pm_deg = 180 + phc
let fc_mhz = fc/1e6
echo beta = $betav
print pm_deg fc_mhz dc_gain_db
.endc
.end
