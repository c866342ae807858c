* noise.sp    equivalent noise charge at 20 pF, a .noise estimate

* ----------------------------------------------------------------------------
* Channel on its board
* ----------------------------------------------------------------------------
.include board.spice
.param vdd = 3.3
.param thr = 30m

Vth       vth_board   0      {0.8 + thr}
Rth       vth_board   vth    1k

* ----------------------------------------------------------------------------
* Stimulus: 20 fC for the gain, a unit current for .noise
* ----------------------------------------------------------------------------
Iq        in          vss    PULSE(0 {20f / 1n} 10u 0.1n 0.1n 0.9n 1)
Inoise    vss         in     DC 0 AC 1

* ----------------------------------------------------------------------------
* Step grid
* ----------------------------------------------------------------------------
* Breakpoints every 2 ns for 400 ns from the charge; elsewhere the step may
* grow to 100 ns. Against a 1 ns limit over the whole run, the gain moves by
* less than 0.2 % and enc_e by less than 0.2 % at the four corners
* (doc/extracted.rst, section 3).
Vgrid     grid        0      PULSE(0 1 10u 2n 2n 2n 6n 67)
Rgrid     grid        0      1k

* KLU breaks .noise, so this deck solves with Sparse; the log says which.
* Each device's own output spectrum is written beside the total, because the
* integrated totals that ngspice prints are wrong with the kit's OSDI models.
.options sparse

* ----------------------------------------------------------------------------
* Output noise spectrum with each device's part, then the gain from the pulse
* ----------------------------------------------------------------------------
* The noise bench runs on the core's schematic and on its extraction, which
* name the inner nets differently, so the restore and recovery gates are
* printed by the offset bench (schematic) and the gates bench (extraction).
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
noise v(aout) Inoise dec 20 100 1g 1
setplot noise1
set filetype=ascii
write noise_spectra.raw
tran 1n 13u 0 100n
wrdata noise_pulse.dat v(aout)
.endc

.end
