* function.sp    discriminator decisions on a sequence of charges

* ----------------------------------------------------------------------------
* Channel on its board, threshold 3 fC (30 mV), ihyst 1 uA
* ----------------------------------------------------------------------------
.include board.spice
.param vdd = 3.3
.param thr = 30m
.param ihyst_a = 1u

Vth       vth_board   0      {0.8 + thr}
Rth       vth_board   vth    1k

* ----------------------------------------------------------------------------
* Charges 10 us apart from 10 us: 1 fC (below threshold), 4 fC (just above),
* 5, 20, 60 fC, 20 fC over 105 ns, 1 pC, 5 fC 10 us after the 1 pC, and a
* charge whose peak passes vth by about 3 mV
* ----------------------------------------------------------------------------
* The last charge follows the threshold at the drawn core's typical gain
* (9.9 mV/fC; the schematic's 11.3 mV/fC puts it about 7 mV past vth), so
* it stays near vth in every row that moves thr; post.py prints the margin by
* which its peak really passed vth at this corner.
.param qnear = {(thr + 3m) / 9.9m * 1f}

Iq1       in  vss  PULSE(0 {1f / 1n}      10u 0.1n 0.1n 0.9n   1)
Iq4       in  vss  PULSE(0 {4f / 1n}      20u 0.1n 0.1n 0.9n   1)
Iq5       in  vss  PULSE(0 {5f / 1n}      30u 0.1n 0.1n 0.9n   1)
Iq20      in  vss  PULSE(0 {20f / 1n}     40u 0.1n 0.1n 0.9n   1)
Iq60      in  vss  PULSE(0 {60f / 1n}     50u 0.1n 0.1n 0.9n   1)
Iq20slow  in  vss  PULSE(0 {20f / 105n}   60u 0.1n 0.1n 104.9n 1)
Iq1000    in  vss  PULSE(0 {1000f / 1n}   70u 0.1n 0.1n 0.9n   1)
Iq5late   in  vss  PULSE(0 {5f / 1n}      80u 0.1n 0.1n 0.9n   1)
Iqnear    in  vss  PULSE(0 {qnear / 1n}   90u 0.1n 0.1n 0.9n   1)

.save v(aout) v(dout) v(vddd) v(vth) v(vref)

.control
set wr_singlescale
set wr_vecnames
* a failed operating point falls back to a transient from power-up, long
* enough for the restore path to bring the channel up
optran 1 1 1 100n 200u 0
tran 1n 100u
wrdata function.dat v(aout) v(dout) v(vddd) v(vth) v(vref)
.endc

.end
