* offset.sp    effective threshold at zero charge, for mismatch samples

* ----------------------------------------------------------------------------
* Channel on its board
* ----------------------------------------------------------------------------
.include board.spice
.param vdd = 3.3

* ----------------------------------------------------------------------------
* 10 fC at 10 us for this sample's gain, then vth ramped down through the
* baseline from vref + 18.75 mV to vref - 18.75 mV, 12 us to 22 us
* ----------------------------------------------------------------------------
* The ramp keeps the slope of 3.75 mV/us and spans 2.5 times the widest
* trip of 200 samples on the lean drawn core (7.5 mV); the whole run keeps
* a 1 ns step, because the trip falls where each sample puts it.
Iq        in          vss    PULSE(0 {10f / 1n} 10u 0.1n 0.1n 0.9n 1)
Vth       vth_board   0      DC 0.81875 PWL(0 0.81875 12u 0.81875 22u 0.78125)
Rth       vth_board   vth    1k

.save v(aout) v(dout) v(vth) v(vref)

* The restore and recovery gates are printed by the gates bench, on the
* extracted core.
.control
set wr_singlescale
set wr_vecnames
* a failed operating point falls back to a transient from power-up, long
* enough for the restore path to bring the channel up
* in 10 ns steps: with 100 ns steps it failed at tt on the core's schematic
* with the recovery comparator's tail at 8/1 um (failure note 25 of the core
* layout)
optran 1 1 1 10n 200u 0
op
tran 1n 23u
wrdata offset.dat v(aout) v(dout) v(vth) v(vref)
.endc

.end
