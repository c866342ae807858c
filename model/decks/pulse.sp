* pulse.sp    small charges through the channel on its board

* ----------------------------------------------------------------------------
* Channel on its board
* ----------------------------------------------------------------------------
.include board.spice
.param thr = 30m

Vth       vth_board   0      {0.8 + thr}
Rth       vth_board   vth    1k

* ----------------------------------------------------------------------------
* 20 fC at 10 us, then 5, 40, 60 and 80 fC 6 us apart, each in 1 ns, and
* 50 fC at 40 us for time over threshold
* ----------------------------------------------------------------------------
Iq20      in          vss    PULSE(0 {20f / 1n} 10u 0.1n 0.1n 0.9n 1)
Iq5       in          vss    PULSE(0 {5f / 1n}  16u 0.1n 0.1n 0.9n 1)
Iq40      in          vss    PULSE(0 {40f / 1n} 22u 0.1n 0.1n 0.9n 1)
Iq60      in          vss    PULSE(0 {60f / 1n} 28u 0.1n 0.1n 0.9n 1)
Iq80      in          vss    PULSE(0 {80f / 1n} 34u 0.1n 0.1n 0.9n 1)
Iq50      in          vss    PULSE(0 {50f / 1n} 40u 0.1n 0.1n 0.9n 1)

* ----------------------------------------------------------------------------
* Step grid
* ----------------------------------------------------------------------------
* Breakpoints every 2 ns for 400 ns from each charge, as in the pulse and
* linearity benches, and for 1 us from 50 fC, where dout falls; elsewhere
* the step may grow to 100 ns.
Vgrid20   grid20      0      PULSE(0 1 10u 2n 2n 2n 6n 67)
Vgrid5    grid5       0      PULSE(0 1 16u 2n 2n 2n 6n 67)
Vgrid40   grid40      0      PULSE(0 1 22u 2n 2n 2n 6n 67)
Vgrid60   grid60      0      PULSE(0 1 28u 2n 2n 2n 6n 67)
Vgrid80   grid80      0      PULSE(0 1 34u 2n 2n 2n 6n 67)
Vgrid50   grid50      0      PULSE(0 1 40u 2n 2n 2n 6n 167)
Rgrid20   grid20      0      1k
Rgrid5    grid5       0      1k
Rgrid40   grid40      0      1k
Rgrid60   grid60      0      1k
Rgrid80   grid80      0      1k
Rgrid50   grid50      0      1k

.save v(aout) v(xchannel.csa_out) v(xchannel.pz) v(vref) v(dout)
.control
set wr_singlescale
set wr_vecnames
* a failed operating point falls back to a transient from power-up
optran 1 1 1 10n 200u 0
tran 1n 43u 0 100n
wrdata pulse.dat v(aout) v(xchannel.csa_out) v(xchannel.pz) v(vref) v(dout)
.endc

.end
