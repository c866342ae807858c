* linearity.sp    shaper peaks from 1 to 80 fC

* ----------------------------------------------------------------------------
* Channel on its board
* ----------------------------------------------------------------------------
.include board.spice
.param vdd = 3.3
.param thr = 30m

Vth       vth_board   0      {0.8 + thr}
Rth       vth_board   vth    1k

* ----------------------------------------------------------------------------
* Charges in 1 ns, 6 us apart from 10 us
* ----------------------------------------------------------------------------
Iq1       in  vss  PULSE(0 {1f / 1n}   10u 0.1n 0.1n 0.9n 1)
Iq2       in  vss  PULSE(0 {2f / 1n}   16u 0.1n 0.1n 0.9n 1)
Iq5       in  vss  PULSE(0 {5f / 1n}   22u 0.1n 0.1n 0.9n 1)
Iq10      in  vss  PULSE(0 {10f / 1n}  28u 0.1n 0.1n 0.9n 1)
Iq20      in  vss  PULSE(0 {20f / 1n}  34u 0.1n 0.1n 0.9n 1)
Iq30      in  vss  PULSE(0 {30f / 1n}  40u 0.1n 0.1n 0.9n 1)
Iq40      in  vss  PULSE(0 {40f / 1n}  46u 0.1n 0.1n 0.9n 1)
Iq50      in  vss  PULSE(0 {50f / 1n}  52u 0.1n 0.1n 0.9n 1)
Iq60      in  vss  PULSE(0 {60f / 1n}  58u 0.1n 0.1n 0.9n 1)
Iq70      in  vss  PULSE(0 {70f / 1n}  64u 0.1n 0.1n 0.9n 1)
Iq80      in  vss  PULSE(0 {80f / 1n}  70u 0.1n 0.1n 0.9n 1)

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
tran 1n 73u
wrdata linearity.dat v(aout)
.endc

.end
