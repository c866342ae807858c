* pulse.sp    20 fC and 1 pC through the channel on its board

* ----------------------------------------------------------------------------
* Channel on its board
* ----------------------------------------------------------------------------
.include board.spice
.param thr = 30m

Vth       vth_board   0      {0.8 + thr}
Rth       vth_board   vth    1k

* ----------------------------------------------------------------------------
* 20 fC in 1 ns at 10 us, 1 pC in 1 ns at 12 us
* ----------------------------------------------------------------------------
Iq        in          vss    PULSE(0 {20f / 1n} 10u 0.1n 0.1n 0.9n 1)
Iover     in          vss    PULSE(0 {1p / 1n}  12u 0.1n 0.1n 0.9n 1)

* ----------------------------------------------------------------------------
* Step grid
* ----------------------------------------------------------------------------
* Breakpoints every 2 ns for 400 ns from the 20 fC charge, as in the pulse
* bench, and every 10 ns for 8 us from the 1 pC charge, whose clipping and
* release the circuit times itself.
Vgrid     grid        0      PULSE(0 1 10u 2n 2n 2n 6n 67)
Rgrid     grid        0      1k
Vgridl    gridl       0      PULSE(0 1 12u 5n 5n 0n 20n 400)
Rgridl    gridl       0      1k

.save v(aout) v(dout) v(xchannel.csa_out) v(xchannel.pz) v(vth) v(vref)
.control
set wr_singlescale
set wr_vecnames
* a failed operating point falls back to a transient from power-up
optran 1 1 1 10n 200u 0
tran 1n 20u 0 100n
wrdata pulse.dat v(aout) v(dout) v(xchannel.csa_out) v(xchannel.pz) v(vth) v(vref)
.endc

.end
