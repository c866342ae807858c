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
* Step grid
* ----------------------------------------------------------------------------
* Breakpoints every 2 ns for 400 ns from the charge, so that the peak and the
* return to the baseline are stepped finely; elsewhere the step may grow to
* 100 ns. Against a 1 ns limit over the whole run, the figures move by less
* than these tolerances at the four corners (doc/extracted.rst, section 3):
*   peaking_ns 0.2 ns, gain_mv_per_fc 0.2 %, undershoot_pct 0.01 % of peak,
*   power_mw 0.01 mW
Vgrid     grid        0      PULSE(0 1 10u 2n 2n 2n 6n 67)
Rgrid     grid        0      1k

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
tran 1n 31u 0 100n
meas tran isupply  avg i(Vsupply)  from=5u to=9.9u
meas tran isupplyd avg i(Vsupplyd) from=5u to=9.9u
meas tran iref     avg i(Vref)     from=5u to=9.9u
let power_mw = -(isupply + isupplyd) * v(vdd_board)[0] * 1e3 + abs(iref) * 0.8 * 1e3
print power_mw
wrdata pulse.dat v(aout)
.endc

.end
