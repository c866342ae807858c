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
* The last charge is sized in this run for this corner and netlist: a peak
* follower holds the top of the 20 fC pulse at 40 us, and the charge at 90 us
* is (thr + 3 mV) divided by the gain read from it, so that it passes vth by
* about 3 mV in every row that moves thr. post.py prints the margin by which
* its peak really passed vth.
Cpk       pk    0      1p
Rpk       pk    0      1T
Bpk       0     pk     I = ((time > 39u) && (time < 45u)) ? 1m * max(v(aout) - v(pk), 0) : 0
Vshape    shape 0      PULSE(0 1 90u 0.1n 0.1n 0.9n 1)
Bnear     in    vss    I = v(shape) * (thr + 3m) * 20f / 1n / max(v(pk) - v(vref), 1m)

Iq1       in  vss  PULSE(0 {1f / 1n}      10u 0.1n 0.1n 0.9n   1)
Iq4       in  vss  PULSE(0 {4f / 1n}      20u 0.1n 0.1n 0.9n   1)
Iq5       in  vss  PULSE(0 {5f / 1n}      30u 0.1n 0.1n 0.9n   1)
Iq20      in  vss  PULSE(0 {20f / 1n}     40u 0.1n 0.1n 0.9n   1)
Iq60      in  vss  PULSE(0 {60f / 1n}     50u 0.1n 0.1n 0.9n   1)
Iq20slow  in  vss  PULSE(0 {20f / 105n}   60u 0.1n 0.1n 104.9n 1)
Iq1000    in  vss  PULSE(0 {1000f / 1n}   70u 0.1n 0.1n 0.9n   1)
Iq5late   in  vss  PULSE(0 {5f / 1n}      80u 0.1n 0.1n 0.9n   1)

.save v(aout) v(dout) v(vddd) v(vth) v(vref) v(pk)

.control
set wr_singlescale
set wr_vecnames
* a failed operating point falls back to a transient from power-up, long
* enough for the restore path to bring the channel up
optran 1 1 1 100n 200u 0
* steps of at most 5 ns between events (the pulses, the discriminator's
* edges and the overload's release set their own): 1 ns steps took 20 to 26
* minutes on the drawn core, and 5 ns move no edge of the 1 pC release
tran 1n 100u 0 5n
wrdata function.dat v(aout) v(dout) v(vddd) v(vth) v(vref)
.endc

.end
