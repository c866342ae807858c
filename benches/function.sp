* function.sp    discriminator decisions on a sequence of charges

* ----------------------------------------------------------------------------
* Channel on its board, threshold 30 mV (2.8 fC at the drawn core's typical gain), ihyst 1 uA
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
* The last charge is sized in this run for this corner and netlist. Ideal
* track-and-holds keep aout's level before the 5 fC pulse at 30 us, that
* pulse's top, and aout's level before 90 us; the charge at 90 us is the
* distance from that level to vth plus 3 mV, divided by the gain read from
* the 5 fC pulse (the 20 fC pulse's gain is 2 % higher, which left the peak
* only 2.2 mV past vth), so that its peak passes vth by about 3 mV in every
* row that moves thr. post.py prints the margin by which it really passed.
Cb0       base0 0      1p
Rb0       base0 0      1T
Bb0       0     base0  I = ((time > 25u) && (time < 29.9u)) ? 1m * (v(aout) - v(base0)) : 0
Cpk       pk    0      1p
Rpk       pk    0      1T
Bpk       0     pk     I = ((time > 29.9u) && (time < 35u)) ? 1m * max(v(aout) - v(pk), 0) : 0
Cb1       base1 0      1p
Rb1       base1 0      1T
Bb1       0     base1  I = ((time > 85u) && (time < 89.9u)) ? 1m * (v(aout) - v(base1)) : 0
Vshape    shape 0      PULSE(0 1 90u 0.1n 0.1n 0.9n 1)
Bnear     in    vss    I = v(shape) * (v(vth) - v(base1) + 3m) * 5f / 1n / max(v(pk) - v(base0), 1m)

Iq1       in  vss  PULSE(0 {1f / 1n}      10u 0.1n 0.1n 0.9n   1)
Iq4       in  vss  PULSE(0 {4f / 1n}      20u 0.1n 0.1n 0.9n   1)
Iq5       in  vss  PULSE(0 {5f / 1n}      30u 0.1n 0.1n 0.9n   1)
Iq20      in  vss  PULSE(0 {20f / 1n}     40u 0.1n 0.1n 0.9n   1)
Iq60      in  vss  PULSE(0 {60f / 1n}     50u 0.1n 0.1n 0.9n   1)
Iq20slow  in  vss  PULSE(0 {20f / 105n}   60u 0.1n 0.1n 104.9n 1)
Iq1000    in  vss  PULSE(0 {1000f / 1n}   70u 0.1n 0.1n 0.9n   1)
Iq5late   in  vss  PULSE(0 {5f / 1n}      80u 0.1n 0.1n 0.9n   1)

.save v(aout) v(dout) v(vddd) v(vth) v(vref)

.control
set wr_singlescale
set wr_vecnames
* a failed operating point falls back to a transient from power-up, long
* enough for the restore path to bring the channel up
* in 10 ns steps: with 100 ns steps it failed at tt on the core's schematic
* with the recovery comparator's tail at 8/1 um (failure note 25 of the core
* layout)
optran 1 1 1 10n 200u 0
* steps of at most 5 ns between events (the pulses, the discriminator's
* edges and the overload's release set their own): 1 ns steps took 20 to 26
* minutes on the drawn core, and 5 ns move no edge of the 1 pC release
tran 1n 100u 0 5n
wrdata function.dat v(aout) v(dout) v(vddd) v(vth) v(vref)
.endc

.end
