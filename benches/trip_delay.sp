* trip_delay.sp    trip delay of the discriminator at a small overdrive

* ----------------------------------------------------------------------------
* Discriminator alone, supplies through 1 ohm, driven through the low-pass
* ----------------------------------------------------------------------------
* aout is driven through the 2.01 kohm of the shaper's low-pass, vth through
* 1 kohm, dout loaded with 1 pF; ihyst 1 uA and vth = vref + 30 mV, the
* function bench's setting. sub and vss are the one ground of this board.
.param vdd     = 3.3
.param thr     = 30m
.param ihyst_a = 1u
.param over    = 5m
.param under   = 20m

Vsupply   vdd_board   0      {vdd}
Rvdd      vdd_board   vdd    1
Rvss      vss         0      1
Ibdisc    vdd_board   ib     10u
Ihyst     vdd_board   ihyst  {ihyst_a}
Vth       vth_board   0      {0.8 + thr}
Rth       vth_board   vth    1k
Cdout     dout        vss    1p
Xdisc     aout vth ihyst dout vdd vss ib vss discriminator

* ----------------------------------------------------------------------------
* aout 20 mV under vth, then 5 mV past it from 3 us, then back
* ----------------------------------------------------------------------------
Vaout     aout_board  0      PWL(0 {0.8 + thr - under}  3u {0.8 + thr - under}
+                                3.001u {0.8 + thr + over}  4u {0.8 + thr + over}
+                                4.001u {0.8 + thr - under}  5u {0.8 + thr - under})
Raout     aout_board  aout   2.01k

* ----------------------------------------------------------------------------
* Delay from aout's crossing of vth to dout at half swing
* ----------------------------------------------------------------------------
* The trip falls where the circuit puts it, so the step is 0.1 ns over the
* whole run. Each measure looks only after the step at 3 us: a dout that is
* high before it, or never trips, fails the measure, and the run with it.
.control
tran 0.1n 5u 0 0.1n
let half = v(vdd_board)[0] / 2
let level = v(vth_board)[0]
meas tran dout_before find v(dout) at=2.99u
meas tran crossed when v(aout)=$&level rise=1 td=3u
meas tran tripped when v(dout)=$&half rise=1 td=3u
meas tran released when v(dout)=$&half fall=1 td=4u
if dout_before > half
  echo "Error: dout is high before the step"
  quit 1
end
let trip_delay_ns    = (tripped - crossed) * 1e9
let release_delay_ns = (released - 4u) * 1e9
print trip_delay_ns release_delay_ns
.endc

.end
