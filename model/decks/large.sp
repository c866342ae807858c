* large.sp    large charges through the channel and its static return

* ----------------------------------------------------------------------------
* Channel on its board
* ----------------------------------------------------------------------------
.include board.spice
.param thr = 30m

Vth       vth_board   0      {0.8 + thr}
Rth       vth_board   vth    1k

* ----------------------------------------------------------------------------
* 100 fC, 200 fC, 500 fC and 1 pC in 1 ns, 8 us apart from 4 us
* ----------------------------------------------------------------------------
Iq1       in          vss    PULSE(0 {100f / 1n} 4u  0.1n 0.1n 0.9n 1)
Iq2       in          vss    PULSE(0 {200f / 1n} 12u 0.1n 0.1n 0.9n 1)
Iq3       in          vss    PULSE(0 {500f / 1n} 20u 0.1n 0.1n 0.9n 1)
Iq4       in          vss    PULSE(0 {1p / 1n}   28u 0.1n 0.1n 0.9n 1)
Iramp     in          vss    DC 0

* ----------------------------------------------------------------------------
* Step grid
* ----------------------------------------------------------------------------
* Breakpoints every 10 ns for 3 us from each charge, where the clip, the
* restore path's release and the discriminator's fall are read.
Vgrid     grid        0      PULSE(0 1 4u 5n 5n 0n 20n 150)
Rgrid     grid        0      1k
Vgrid2    grid2       0      PULSE(0 1 12u 5n 5n 0n 20n 150)
Rgrid2    grid2       0      1k
Vgrid3    grid3       0      PULSE(0 1 20u 5n 5n 0n 20n 150)
Rgrid3    grid3       0      1k
Vgrid4    grid4       0      PULSE(0 1 28u 5n 5n 0n 20n 150)
Rgrid4    grid4       0      1k

.save v(aout) v(dout) v(xchannel.csa_out) v(vref)
.control
set wr_singlescale
set wr_vecnames
* a failed operating point falls back to a transient from power-up
optran 1 1 1 10n 200u 0
tran 1n 36u 0 100n
wrdata large.dat v(aout) v(dout) v(xchannel.csa_out) v(vref)
* static return: a slow ramp of input current, settled at each step
dc Iramp 0 300n 5n
wrdata return.dat v(xchannel.csa_out)
.endc

.end
