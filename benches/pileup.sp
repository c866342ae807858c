* pileup.sp    pile-up of 16 fC at 1 MHz

* ----------------------------------------------------------------------------
* Channel on its board
* ----------------------------------------------------------------------------
.include board.spice
.param vdd = 3.3
.param thr = 30m

Vth       vth_board   0      {0.8 + thr}
Rth       vth_board   vth    1k

* ----------------------------------------------------------------------------
* 40 pulses of 16 fC, 1 us apart from 10 us
* ----------------------------------------------------------------------------
Iq        in          vss    PULSE(0 {16f / 1n} 10u 0.1n 0.1n 0.9n 1u 40)

.save v(aout)

.control
set wr_singlescale
set wr_vecnames
* a failed operating point falls back to a transient from power-up, long
* enough for the restore path to bring the channel up
optran 1 1 1 10n 200u 0
* steps of at most 2 ns: a peak or a baseline lies within 1 us everywhere
tran 1n 51u 0 2n
wrdata pileup.dat v(aout)
.endc

.end
