* pulse.sp    peaking time, undershoot and power for 20 fC

* ----------------------------------------------------------------------------
* Channel on its board
* ----------------------------------------------------------------------------
.include board.spice
.param vdd = 3.3
.param thr = 30m

Vth       vth_board   0      {0.8 + thr}
Rth       vth_board   vth    1k

* ----------------------------------------------------------------------------
* 20 fC in 1 ns at 10 us
* ----------------------------------------------------------------------------
Iq        in          vss    PULSE(0 {20f / 1n} 10u 0.1n 0.1n 0.9n 1)

* ----------------------------------------------------------------------------
* Power from a quiet window, then the pulse until 20 us after its peak
* ----------------------------------------------------------------------------
.save v(aout) v(vdd_board) i(Vsupply) i(Vsupplyd) i(Vref)
.control
set wr_singlescale
set wr_vecnames
* a failed operating point falls back to a transient from power-up, long
* enough for the restore path to bring the channel up
* in 10 ns steps: with 100 ns steps it failed at tt on the core's schematic
* with the recovery comparator's tail at 8/1 um (failure note 25 of the core
* layout)
optran 1 1 1 10n 200u 0
tran 1n 31u
meas tran isupply  avg i(Vsupply)  from=5u to=9.9u
meas tran isupplyd avg i(Vsupplyd) from=5u to=9.9u
meas tran iref     avg i(Vref)     from=5u to=9.9u
let power_mw = -(isupply + isupplyd) * v(vdd_board)[0] * 1e3 + abs(iref) * 0.8 * 1e3
print power_mw
wrdata pulse.dat v(aout)
.endc

.end
