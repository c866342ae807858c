* ripple.sp    input charge per mV of supply ripple at 1 MHz

* ----------------------------------------------------------------------------
* Channel on its board
* ----------------------------------------------------------------------------
.include board.spice
.param vdd = 3.3
.param thr = 30m

Vth       vth_board   0      {0.8 + thr}
Rth       vth_board   vth    1k

* ----------------------------------------------------------------------------
* 20 fC at 10 us for the gain, with breakpoints every 2 ns for 400 ns
* ----------------------------------------------------------------------------
Iq        in          vss    PULSE(0 {20f / 1n} 10u 0.1n 0.1n 0.9n 1)
Vgrid     grid        0      PULSE(0 1 10u 2n 2n 2n 6n 67)
Rgrid     grid        0      1k

* ----------------------------------------------------------------------------
* Ripple of 1 mV at 1 MHz on vdd, then on vss (its return to the board)
* ----------------------------------------------------------------------------
* The input device is referred to vdd and the detector to vss, so each is
* taken alone. The charge is the one whose pulse peaks as high at aout as the
* ripple's amplitude there.
.save v(aout)
.control
set wr_singlescale
* a failed operating point falls back to a transient from power-up, long
* enough for the restore path to bring the channel up
optran 1 1 1 10n 200u 0
op
* each analysis makes a plot of its own, so its figure is kept in a variable
alter @Vsupply[acmag] = 1m
ac lin 1 1meg 1meg
let vdd_ripple_mv = mag(v(aout)) * 1e3
print vdd_ripple_mv
set vdd_ripple = "$&vdd_ripple_mv"
alter @Vsupply[acmag] = 0
alter @Vground[acmag] = 1m
ac lin 1 1meg 1meg
let vss_ripple_mv = mag(v(aout)) * 1e3
print vss_ripple_mv
set vss_ripple = "$&vss_ripple_mv"
tran 1n 11u 0 100n
meas tran level avg v(aout) from=9u to=9.99u
meas tran top max v(aout) from=10u to=10.5u
let gain_mv_per_fc = (top - level) * 1e3 / 20
let vdd_fc_per_mv = $vdd_ripple / gain_mv_per_fc
let vss_fc_per_mv = $vss_ripple / gain_mv_per_fc
print gain_mv_per_fc vdd_fc_per_mv vss_fc_per_mv
.endc

.end
