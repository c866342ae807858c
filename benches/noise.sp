* noise.sp    equivalent noise charge at 20 pF, a .noise estimate

* ----------------------------------------------------------------------------
* Channel on its board
* ----------------------------------------------------------------------------
.include board.spice
.param vdd = 3.3
.param thr = 35m

Vth       vth_board   0      {0.8 + thr}
Rth       vth_board   vth    1k

* ----------------------------------------------------------------------------
* Stimulus: 20 fC for the gain, a unit current for .noise
* ----------------------------------------------------------------------------
Iq        in          vss    PULSE(0 {20f / 1n} 10u 0.1n 0.1n 0.9n 1)
Inoise    vss         in     DC 0 AC 1

* KLU breaks .noise, so this deck solves with Sparse; the log says which.
.options sparse

* ----------------------------------------------------------------------------
* Output noise spectrum with each device's part, then the gain from the pulse
* ----------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
noise v(aout) Inoise dec 20 100 1g 1
setplot noise2
print all
setplot noise1
wrdata noise_spectrum.dat onoise_spectrum
tran 1n 13u
wrdata noise_pulse.dat v(aout)
.endc

.end
