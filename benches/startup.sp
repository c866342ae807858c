* startup.sp    settling from power-up, then a 5 fC probe

* ----------------------------------------------------------------------------
* Channel on its board, supplies and biases ramped from zero in 10 us
* ----------------------------------------------------------------------------
.include board.spice
.param vdd = 3.3
.param thr = 30m
.param powered = 0

Vth       vth_board   0      DC 0 PWL(0 0 10u {0.8 + thr})
Rth       vth_board   vth    1k

* ----------------------------------------------------------------------------
* 5 fC at 100 us shows a working channel, not one stuck quiet
* ----------------------------------------------------------------------------
Iq        in          vss    PULSE(0 {5f / 1n} 100u 0.1n 0.1n 0.9n 1)

* Every node starts at 0 V: uic and no .ic, so no operating point is solved.
* The restore gate marks the release after which ringing is counted.
.save v(aout) v(dout) v(vddd) v(xchannel.xcore.xconveyor.restore_gate)

.control
set wr_singlescale
set wr_vecnames
tran 1n 250u uic
wrdata startup.dat v(aout) v(dout) v(vddd) v(xchannel.xcore.xconveyor.restore_gate)
.endc

.end
