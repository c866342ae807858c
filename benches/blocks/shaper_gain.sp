* shaper_gain.sp    20 fC gain of the shaper alone, at aout

* ----------------------------------------------------------------------------
* Cell
* ----------------------------------------------------------------------------
* pz sees M x Q = 200 fC in 1 ns, what the conveyor delivers once the charge
* amplifier's 2 us pole is cancelled. Figures: peak at aout (mV/fC) and
* peaking time from the injection. The gain is set by Rf1/Rf2, the
* Sallen-Key network, the low-pass and the wiring that the layout adds.
.include ../../cells/shaper.spice
.param vdd = 3.3

* ----------------------------------------------------------------------------
* Supply, bias and reference, as the board feeds them
* ----------------------------------------------------------------------------
Vsup   vsup   0      {vdd}
Rsup   vsup   vdd    1
Rvss   vss    0      1
Iib    vsup   ib     10u
Vref   vr     0      0.8
Rref   vr     vref   100
Cref   vref   vss    100p

* ----------------------------------------------------------------------------
* pz network as the core draws it (its csa_out a low-impedance follower)
* ----------------------------------------------------------------------------
Vcsa   csa    0      1.0
XCz0   csa    pz     cap_cmim  w=8.12u   l=8.12u   m=1
XCz1   csa    pz     cap_cmim  w=8.12u   l=8.12u   m=1
XCz2   csa    pz     cap_cmim  w=8.12u   l=8.12u   m=1
XCz3   csa    pz     cap_cmim  w=8.12u   l=8.12u   m=1
XCz4   csa    pz     cap_cmim  w=8.12u   l=8.12u   m=1
XCz5   csa    pz     cap_cmim  w=8.12u   l=8.12u   m=1
XCz6   csa    pz     cap_cmim  w=8.12u   l=8.12u   m=1
XCz7   csa    pz     cap_cmim  w=8.12u   l=8.12u   m=1
XCz8   csa    pz     cap_cmim  w=8.12u   l=8.12u   m=1
XCz9   csa    pz     cap_cmim  w=8.12u   l=8.12u   m=1
XCp    pz     vss    cap_cmim  w=17.65u  l=17.65u  m=1
XRp    pz     vref   vss  rppd  w=0.5u  l=121.8u  m=1  b=0

* ----------------------------------------------------------------------------
* Charge: 20 fC x M = 10, 200 fC in 1 ns at t = 1 us
* ----------------------------------------------------------------------------
Iinj   vss    pz     PULSE(0 200u 1u 0.1n 0.1n 0.9n 1)

* ----------------------------------------------------------------------------
* Shaper, loop closed (out to fb), aout loads as in the channel
* ----------------------------------------------------------------------------
*      pz   aout  vref  vdd  vss  ib_shp  out  fb
Xshp   pz   aout  vref  vdd  vss  ib      oa   oa   shaper
Ccmp   aout   vss    0.3p
Ctp    aout   vss    0.5p

* 1 ns steps: the peak is read within 2 us of the charge
.tran 1n 3u
.control
run
meas tran base avg v(aout) from=0.6u to=0.95u
meas tran vpk  max v(aout) from=1u to=3u
meas tran tpk  max_at v(aout) from=1u to=3u
let pk = (vpk - base) * 1e3 / 20
let tp = (tpk - 1.0005u) * 1e9
let off = (base - 0.8) * 1e3
* no figure without a pulse in the shaping window on a settled baseline:
* a missing charge, shaper or bias prints nothing
if (pk > 1) & (tp > 20) & (tp < 500) & (abs(off) < 50)
  echo "peak_mv_fc = $&pk"
  echo "peaking_ns = $&tp"
  echo "baseline_offset_mv = $&off"
else
  echo "gain: no pulse at aout (peak $&pk mV/fC at $&tp ns, baseline $&off mV)"
end
.endc
.end
