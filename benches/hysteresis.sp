* hysteresis.sp    discriminator trip points and chatter on a slow ramp

* ----------------------------------------------------------------------------
* Discriminator alone, supplies through 1 ohm, vth and aout through 1 kohm
* ----------------------------------------------------------------------------
.include ../build/cells/discriminator.spice
.param vdd = 3.3

Vsupply   vdd_board   0      {vdd}
Rvdd      vdd_board   vdd    1
Rvss      vss         0      1
Ibdisc    vdd         ib     10u
Ihyst     vdd         ihyst  1u
Vth       vth_board   0      0.835
Rth       vth_board   vth    1k
Cdout     dout        vss    1p
Xdisc     aout vth ihyst dout vdd vss ib vss discriminator

* ----------------------------------------------------------------------------
* aout ramped 0.80 -> 0.87 -> 0.80 V at 3.5 mV/us through vth
* ----------------------------------------------------------------------------
* Trip points are read at the source behind the 1 kohm resistor, because the
* pins carry coupling kicks at the dout edges.
Vaout     aout_board  0      PWL(0 0.8  2u 0.8  22u 0.87  42u 0.8  44u 0.8)
Raout     aout_board  aout   1k

* ----------------------------------------------------------------------------
* The pin table's least and largest ihyst, then half the least
* ----------------------------------------------------------------------------
.control
let setting = vector(3)
let setting[0] = 1u
let setting[1] = 5u
let setting[2] = 0.5u
let index = 0
while index < 3
  let current = setting[index]
  alter ihyst dc = $&current
  tran 1n 44u 0 1n
  let half = v(vdd_board)[0] / 2
  meas tran rise_at find v(aout_board) when v(dout)=$&half rise=1
  meas tran fall_at find v(aout_board) when v(dout)=$&half fall=1
  let high = v(dout) gt half
  let points = length(high)
  let edges = mean(abs(high[1,points-1] - high[0,points-2])) * (points - 1)
  let rise_mv = (rise_at - 0.835) * 1e3
  let hyst_mv = (rise_at - fall_at) * 1e3
  if index = 0
    print rise_mv hyst_mv edges
  end
  if index = 1
    let rise_5ua_mv = rise_mv
    let hyst_5ua_mv = hyst_mv
    let edges_5ua = edges
    print rise_5ua_mv hyst_5ua_mv edges_5ua
  end
  if index = 2
    let edges_half_least = edges
    print edges_half_least
  end
  let index = index + 1
end
.endc

.end
