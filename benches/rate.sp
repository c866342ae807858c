* rate.sp    baseline shift under 16 fC at 100 kHz

* ----------------------------------------------------------------------------
* Channel on its board
* ----------------------------------------------------------------------------
.include board.spice
.param vdd = 3.3
.param thr = 30m

Vth       vth_board   0      {0.8 + thr}
Rth       vth_board   vth    1k

* ----------------------------------------------------------------------------
* 15 pulses of 16 fC, 10 us apart from 10 us
* ----------------------------------------------------------------------------
Iq        in          vss    PULSE(0 {16f / 1n} 10u 0.1n 0.1n 0.9n 10u 15)

.save v(aout)

.control
set wr_singlescale
set wr_vecnames
* a failed operating point falls back to a transient from power-up, long
* enough for the restore path to bring the channel up
* in 10 ns steps: with 100 ns steps it failed at tt on the core's schematic
* with the recovery comparator's tail at 8/1 um (failure note 25 of the core
* layout)
optran 1 1 1 10n 200u 0
* steps of at most 5 ns between events: the shift is read from baselines
tran 1n 151u 0 5n
wrdata rate.dat v(aout)
.endc

.end
