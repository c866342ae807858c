* small.sp    transfers and noise of the channel's blocks on its board

* ----------------------------------------------------------------------------
* Channel on its board
* ----------------------------------------------------------------------------
.include board.spice
.param thr = 30m

Vth       vth_board   0      {0.8 + thr}
Rth       vth_board   vth    1k

* ----------------------------------------------------------------------------
* Unit current into in, for the transfers and as the noise input
* ----------------------------------------------------------------------------
Iin       vss         in     DC 0 AC 1

* KLU breaks .noise, so this deck solves with Sparse.
.options sparse

* ----------------------------------------------------------------------------
* Transfers and noise at 20, 5 and 40 pF
* ----------------------------------------------------------------------------
* Every sweep has the same points, so that spectra and transfers pair up.
* Each noise analysis leaves two plots, its spectra in the first.
.control
set wr_singlescale
set wr_vecnames
optran 1 1 1 10n 200u 0
op
ac dec 20 100 1g
wrdata transfer_20p.dat v(xchannel.csa_out) v(xchannel.pz) v(aout)
noise v(aout) Iin dec 20 100 1g
setplot noise1
wrdata noise_aout_20p.dat onoise_spectrum inoise_spectrum
noise v(xchannel.csa_out) Iin dec 20 100 1g
setplot noise3
wrdata noise_csa_20p.dat onoise_spectrum inoise_spectrum

alter Cdet 5p
ac dec 20 100 1g
wrdata transfer_5p.dat v(xchannel.csa_out) v(xchannel.pz) v(aout)
noise v(xchannel.csa_out) Iin dec 20 100 1g
setplot noise5
wrdata noise_csa_5p.dat onoise_spectrum inoise_spectrum
noise v(aout) Iin dec 20 100 1g
setplot noise7
wrdata noise_aout_5p.dat onoise_spectrum inoise_spectrum

alter Cdet 40p
ac dec 20 100 1g
wrdata transfer_40p.dat v(xchannel.csa_out) v(xchannel.pz) v(aout)
noise v(xchannel.csa_out) Iin dec 20 100 1g
setplot noise9
wrdata noise_csa_40p.dat onoise_spectrum inoise_spectrum
noise v(aout) Iin dec 20 100 1g
setplot noise11
wrdata noise_aout_40p.dat onoise_spectrum inoise_spectrum
.endc

.end
