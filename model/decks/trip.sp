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

* ramp at 10 mV/us through vth and back, steps 20 mV past either side, then
* ramps from 0.78 V to 20 mV past vth and back at 0.1, 0.3, 1 and 3 mV/ns,
* 3 us apart from 28 us, as the pulse's edges pass vth and the release level
Vaout     aout_board  0      PWL(0 0.78  2u 0.78  12u 0.88  22u 0.78  24u 0.78
+                                24.005u {0.8 + thr + 0.02}  26u {0.8 + thr + 0.02}
+                                26.005u 0.78  28u 0.78
+                                28.7u {0.8 + thr + 0.02}  29.5u {0.8 + thr + 0.02}  30.2u 0.78  31u 0.78
+                                31.2333u {0.8 + thr + 0.02}  32.5u {0.8 + thr + 0.02}  32.7333u 0.78  34u 0.78
+                                34.07u {0.8 + thr + 0.02}  35.5u {0.8 + thr + 0.02}  35.57u 0.78  37u 0.78
+                                37.02333u {0.8 + thr + 0.02}  38.5u {0.8 + thr + 0.02}  38.52333u 0.78  40u 0.78)
Raout     aout_board  aout   2.01k

Xdut      aout vth ihyst dout vdd vss ib vss  discriminator

.save v(aout_board) v(dout) v(vth_board)
.control
set wr_singlescale
set wr_vecnames
* steps of at most 0.5 ns: the fastest ramp passes 1.5 mV in one
tran 0.1n 40u 0 0.5n
wrdata trip.dat v(aout_board) v(dout) v(vth_board)
.endc

.end
