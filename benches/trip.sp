* trip.sp    restore trip against the csa_out baseline and ceiling

* ----------------------------------------------------------------------------
* Channel on its board
* ----------------------------------------------------------------------------
.include board.spice
.param vdd = 3.3
.param thr = 30m

Vth       vth_board   0      {0.8 + thr}
Rth       vth_board   vth    1k

* ----------------------------------------------------------------------------
* Leakage ramped out of in, then a step past the restore current
* ----------------------------------------------------------------------------
* 1 nA/us moves csa_out about 20 mV/us through the conveyor's 20 Mohm, so the
* highest csa_out before 110 us is the trip level, where the restore path
* pulls it back. 20 uA from 112 us outruns the restore path and drives csa_out
* to its ceiling.
Iramp     in          vss    PWL(0 0  10u 0  110u 100n  111u 0  112u 20u  130u 20u)

.save v(xchannel.csa_out)

.control
set wr_singlescale
set wr_vecnames
* a failed operating point falls back to a transient from power-up, long
* enough for the restore path to bring the channel up
* in 10 ns steps: with 100 ns steps it failed at tt on the core's schematic
* with the recovery comparator's tail at 8/1 um (failure note 25 of the core
* layout)
optran 1 1 1 10n 200u 0
* steps of at most 5 ns between events: the ramp takes 100 us
tran 1n 130u 0 5n
wrdata trip.dat v(xchannel.csa_out)
.endc

.end
