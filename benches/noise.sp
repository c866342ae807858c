* noise.sp    equivalent noise charge at 20 pF, a .noise estimate

* ----------------------------------------------------------------------------
* Channel on its board
* ----------------------------------------------------------------------------
.include board.spice
.param vdd = 3.3
.param thr = 30m

Vth       vth_board   0      {0.8 + thr}
Rth       vth_board   vth    1k

* ----------------------------------------------------------------------------
* Stimulus: 20 fC for the gain, a unit current for .noise
* ----------------------------------------------------------------------------
Iq        in          vss    PULSE(0 {20f / 1n} 10u 0.1n 0.1n 0.9n 1)
Inoise    vss         in     DC 0 AC 1

* KLU breaks .noise, so this deck solves with Sparse; the log says which.
* Each device's own output spectrum is written beside the total, because the
* integrated totals that ngspice prints are wrong with the kit's OSDI models.
.options sparse

* ----------------------------------------------------------------------------
* Output noise spectrum with each device's part, then the gain from the pulse
* ----------------------------------------------------------------------------
* The restore and recovery gate voltages at the operating point are printed,
* to show that both paths are off there: the restore switch is a PMOS, off
* with its gate near vdd; the recovery switch an NMOS, off near vss.
.control
set wr_singlescale
set wr_vecnames
* a failed operating point falls back to a transient from power-up, long
* enough for the restore path to bring the channel up
optran 1 1 1 100n 200u 0
op
* the drawn core is flat: its labelled nets are xconveyor_NAME
let restore_gate_v  = v(xchannel.xcore.xconveyor_restore_gate)
let recovery_gate_v = v(xchannel.xcore.xconveyor_recovery_gate)
print restore_gate_v recovery_gate_v
noise v(aout) Inoise dec 20 100 1g 1
setplot noise1
set filetype=ascii
write noise_spectra.raw
tran 1n 13u
wrdata noise_pulse.dat v(aout)
.endc

.end
