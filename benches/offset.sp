* offset.sp    effective threshold at zero charge, for mismatch samples

* ----------------------------------------------------------------------------
* Channel on its board
* ----------------------------------------------------------------------------
.include board.spice
.param vdd = 3.3

* ----------------------------------------------------------------------------
* 10 fC at 10 us for this sample's gain, then vth ramped down through the
* baseline from vref + 30 mV to vref - 30 mV, 14 us to 30 us
* ----------------------------------------------------------------------------
Iq        in          vss    PULSE(0 {10f / 1n} 10u 0.1n 0.1n 0.9n 1)
Vth       vth_board   0      DC 0.83 PWL(0 0.83 14u 0.83 30u 0.77)
Rth       vth_board   vth    1k

.save v(aout) v(dout) v(vth) v(vref)

* The restore path and recovery sink currents at the operating point are
* printed, to show that both are off there.
.control
set wr_singlescale
set wr_vecnames
* a failed operating point falls back to a transient from power-up, long
* enough for the restore path to bring the channel up
optran 1 1 1 100n 200u 0
op
let restore_pa  = abs(@n.xchannel.xcore.xconveyor.xmrl.nsg13_hv_pmos[ids]) * 1e12
let recovery_pa = abs(@n.xchannel.xcore.xconveyor.xmds.nsg13_hv_nmos[ids]) * 1e12
print restore_pa recovery_pa
tran 1n 31u
wrdata offset.dat v(aout) v(dout) v(vth) v(vref)
.endc

.end
