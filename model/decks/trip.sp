* trip.sp    trip, release and delay of the discriminator

* ----------------------------------------------------------------------------
* Discriminator on its supplies, driven through the low-pass resistor
* ----------------------------------------------------------------------------
.include library.spice
.param thr   = 30m
.param ihyst_a = 1u

Vsupply   vdd_board   0      {vdd}
Rvdd      vdd_board   vdd    1
Rvss      vss         0      1
Ibias     vdd_board   ib     10u
Ihyst     vdd_board   ihyst  {ihyst_a}
Vth       vth_board   0      {0.8 + thr}
Rth       vth_board   vth    1k
Cdout     dout        vss    1p

* ramp at 10 mV/us through vth and back, then steps 20 mV past either side
Vaout     aout_board  0      PWL(0 0.78  2u 0.78  12u 0.88  22u 0.78  24u 0.78
+                                24.005u {0.8 + thr + 0.02}  26u {0.8 + thr + 0.02}
+                                26.005u 0.78  28u 0.78)
Raout     aout_board  aout   2.01k

Xdut      aout vth ihyst dout vdd vss ib vss  discriminator

.save v(aout_board) v(dout) v(vth_board)
.control
set wr_singlescale
set wr_vecnames
tran 1n 28u 0 2n
wrdata trip.dat v(aout_board) v(dout) v(vth_board)
.endc

.end
