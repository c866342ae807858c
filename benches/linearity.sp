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

* ----------------------------------------------------------------------------
* Step grid
* ----------------------------------------------------------------------------
* Breakpoints every 2 ns for 400 ns from each charge, so that each peak is
* stepped finely; elsewhere the step may grow to 100 ns. Against a 1 ns limit
* over the whole run, the figures move by less than these tolerances at the
* four corners (doc/extracted.rst, section 3):
*   inl_pct and inl80_pct 0.02 % of full scale, gain_mv_per_fc 0.2 %
Vgrid1   grid1   0  PULSE(0 1 10u 2n 2n 2n 6n 67)
Vgrid2   grid2   0  PULSE(0 1 16u 2n 2n 2n 6n 67)
Vgrid3   grid3   0  PULSE(0 1 22u 2n 2n 2n 6n 67)
Vgrid4   grid4   0  PULSE(0 1 28u 2n 2n 2n 6n 67)
Vgrid5   grid5   0  PULSE(0 1 34u 2n 2n 2n 6n 67)
Vgrid6   grid6   0  PULSE(0 1 40u 2n 2n 2n 6n 67)
Vgrid7   grid7   0  PULSE(0 1 46u 2n 2n 2n 6n 67)
Vgrid8   grid8   0  PULSE(0 1 52u 2n 2n 2n 6n 67)
Vgrid9   grid9   0  PULSE(0 1 58u 2n 2n 2n 6n 67)
Vgrid10  grid10  0  PULSE(0 1 64u 2n 2n 2n 6n 67)
Vgrid11  grid11  0  PULSE(0 1 70u 2n 2n 2n 6n 67)
Rgrid1   grid1   0  1k
Rgrid2   grid2   0  1k
Rgrid3   grid3   0  1k
Rgrid4   grid4   0  1k
Rgrid5   grid5   0  1k
Rgrid6   grid6   0  1k
Rgrid7   grid7   0  1k
Rgrid8   grid8   0  1k
Rgrid9   grid9   0  1k
Rgrid10  grid10  0  1k
Rgrid11  grid11  0  1k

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
tran 1n 73u 0 100n
wrdata linearity.dat v(aout)
.endc

.end
