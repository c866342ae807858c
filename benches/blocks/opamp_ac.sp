* ----------------------------------------------------------------------------
* opamp_ac.sp    open-loop response of the shaper op-amp
* ----------------------------------------------------------------------------
* DC loop closed through 1 kH and 1 F (bench only); the output carries the
* load it sees in the shaper, the low-pass included. Gain is taken at four
* output levels across the aout swing, with the inputs where the gain-3.0
* loop would hold them.
* The phase margin printed here is the op-amp's as a follower; it is
* compensated for the noise gain of 3.0 of the shaper, whose loop margin is
* taken by the Tian probe of the stage.

* ----------------------------------------------------------------------------
* Corner (tt; the other corners swap these five lines)
* ----------------------------------------------------------------------------
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vsup = 3.3
.temp 27

.include ../../build/cells/opamp.spice
.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supply, bias, reference
* ----------------------------------------------------------------------------
Vsup  vsup  0     {vsup}
Rsup  vsup  vdd   1
Iib   vdd   ib    10u
Vref  vr    0     0.8
Rref  vr    vref  100
Cref  vref  0     100p

* ----------------------------------------------------------------------------
* Op-amp, DC loop
* ----------------------------------------------------------------------------
*      inp  inn  out  vdd  vss  ib
xop    inp  inn  oa   vdd  0    ib   opamp
Vin    inp  vref dc 0 ac 1
* inn follows the output excursion over the stage gain at DC, AC grounded
Bfb    fbd  0    v = 0.8 + (v(oa) - 0.8)/3.0
Lfb    fbd  inn  1k
Cfb    inn  0    1

* ----------------------------------------------------------------------------
* Load of the shaper: feedback network, low-pass and aout loads
* ----------------------------------------------------------------------------
* returned to the ideal source: through the 100 ohm of vref the open-loop
* output current would feed back into inp
XRf1  oa    fb    0  rppd      w=0.5u    l=39.1u    b=0  m=1
XRf2  fb    vr    0  rppd      w=0.5u    l=19.42u   b=0  m=1
XCf   oa    fb       cap_cmim  w=8.89u   l=8.89u         m=1
XCs1  oa    n1       cap_cmim  w=15.63u  l=15.63u        m=1
XRs1  n1    vr    0  rppd      w=0.5u    l=59.98u   b=0  m=1
XRs2  n1    vr    0  rppd      w=0.5u    l=59.98u   b=0  m=1
XRlp  oa    aout  0  rppd      w=1u      l=7.55u    b=0  m=1
XClp  aout  0        cap_cmim  w=57.6u   l=57.6u         m=1
Ccmp  aout  0     0.3p
Ctp   aout  0     0.5p

.control
set units=degrees
* mirror pole: gm of the diode over the capacitance of node xd
op
let gm3 = @n.xop.xm3.nsg13_hv_nmos[gm]
let cxd = @n.xop.xm3.nsg13_hv_nmos[cgg] + @n.xop.xm4.nsg13_hv_nmos[cgg] + @n.xop.xm1.nsg13_hv_pmos[cdg] + @n.xop.xm1.nsg13_hv_pmos[cjd] + @n.xop.xm3.nsg13_hv_nmos[cjd]
let fmir = gm3/(2*pi*cxd)/1e6
echo "opamp.mirror_pole_mhz = $&fmir"
foreach lv 0.8 1.1 1.45 1.75
  let vi = ($lv - 0.8)/3.0
  alter vin dc = vi
  ac dec 20 10 2g
  meas ac a0 find vdb(oa) at=10
  meas ac ugf when vdb(oa)=0
  meas ac phu find vp(oa) at=ugf
  let pm = 180 + phu
  let ugfm = ugf/1e6
  echo "output level $lv V"
  echo "opamp.gain_db = $&a0"
  echo "opamp.ugf_mhz = $&ugfm"
  echo "opamp.pm_follower_deg = $&pm"
end
.endc
.end
