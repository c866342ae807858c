* gates.sp    restore and recovery switches off at the operating point

* ----------------------------------------------------------------------------
* Channel on its board
* ----------------------------------------------------------------------------
.include board.spice
.param vdd = 3.3
.param thr = 30m

Vth       vth_board   0      {0.8 + thr}
Rth       vth_board   vth    1k

* ----------------------------------------------------------------------------
* Gate voltages of the drawn core's labelled nets
* ----------------------------------------------------------------------------
* The drawn core is flat, so its labelled nets are xconveyor_NAME. The restore
* switch is a PMOS, off with its gate near vdd; the recovery switch is an NMOS,
* off with its gate near vss. A false operating point with the restore path
* on shows as a restore gate far below vdd.
.control
* a failed operating point falls back to a transient from power-up, long
* enough for the restore path to bring the channel up
* in 10 ns steps: with 100 ns steps it failed at tt on the core's schematic
* with the recovery comparator's tail at 8/1 um (failure note 25 of the core
* layout)
optran 1 1 1 10n 200u 0
op
let restore_gate_of_vdd = v(xchannel.xcore.xconveyor_restore_gate) / v(vdd)
let recovery_gate_mv    = v(xchannel.xcore.xconveyor_recovery_gate) * 1e3
print restore_gate_of_vdd recovery_gate_mv
.endc

.end
