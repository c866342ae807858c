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
* post.py finds the restore path's release from aout, which stands at its
* ceiling while the restore runs; no net inside the core is probed, so the
* bench runs on the core's schematic and on its extraction alike.
.save v(aout) v(dout) v(vddd)

.control
set wr_singlescale
set wr_vecnames
* steps of at most 5 ns between events: settling is read to 1 us
tran 1n 250u 0 5n uic
wrdata startup.dat v(aout) v(dout) v(vddd)
.endc

.end
