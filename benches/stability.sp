* stability.sp    phase margins of the charge amplifier and shaper loops

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------
* Each loop is built from the channel's cells and broken at one wire by a
* Tian probe: a series voltage source and a shunt current source. Everything
* that loads the loop in the channel loads it here too. Each copy of a loop
* has a board of its own, so that no copy's test current returns through
* another's supply or reference.
.include ../cells/channel.spice
.param vdd = 3.3

* ----------------------------------------------------------------------------
* Charge amplifier loop, broken between the core's csa_out and fb pins
* ----------------------------------------------------------------------------
* The loop is opened at two pins of the core, so the same deck runs on any
* netlist of the core, drawn and extracted ones included.
.subckt csa_loop drive load vinj=0 iinj=0
Vsupply   vdd_board   0      {vdd}
Rvdd      vdd_board   vdd    1
Rvss      vss         0      1
Vref      vref_board  0      0.8
Rref      vref_board  vref   100
Cref      vref        vss    100p
Vth       vth_board   0      0.830
Rth       vth_board   vth    1k
Cdet      in          vss    20p
Ibcsa     vdd         ib_csa   10u
Ibconv    vdd         ib_conv  10u
Ibshp     vdd         ib_shp   10u
Ibdisc    vdd         ib_disc  10u
Ihyst     vdd         ihyst    1u
*         in  fb    csa_out  pz  vref  vdd  vss  ib_csa  ib_conv
xcore     in  load  drive    pz  vref  vdd  vss  ib_csa  ib_conv  core
Vprobe    load        drive  DC 0 AC {vinj}
Iprobe    0           load   DC 0 AC {iinj}
xshaper   pz          aout  vref  vdd  vss  ib_shp  shaper_out  shaper_out  shaper
xdisc     aout vth ihyst dout vdd vss ib_disc vss discriminator
Caout     aout        vss    0.5p
Cdout     dout        vss    1p
.ends csa_loop

* ----------------------------------------------------------------------------
* Shaper loop, broken between the shaper's out and fb pins
* ----------------------------------------------------------------------------
* The probe sits between the op-amp's output and everything that it drives:
* the feedback network and the aout low-pass with its loads. Both are pins of
* the shaper, so the same deck runs on its drawn and extracted netlists.
.subckt shaper_loop drive load vinj=0 iinj=0
Vsupply   vdd_board   0      {vdd}
Rvdd      vdd_board   vdd    1
Rvss      vss         0      1
Vref      vref_board  0      0.8
Rref      vref_board  vref   100
Cref      vref        vss    100p
Vth       vth_board   0      0.830
Rth       vth_board   vth    1k
Cdet      in          vss    20p
Ibcsa     vdd         ib_csa   10u
Ibconv    vdd         ib_conv  10u
Ibshp     vdd         ib_shp   10u
Ibdisc    vdd         ib_disc  10u
Ihyst     vdd         ihyst    1u
xcore     in  csa_out  csa_out  pz  vref  vdd  vss  ib_csa  ib_conv  core
*         pz  aout  vref  vdd  vss  ib_shp  out    fb
xshaper   pz  aout  vref  vdd  vss  ib_shp  drive  load  shaper
Vprobe    load        drive  DC 0 AC {vinj}
Iprobe    0           load   DC 0 AC {iinj}
xdisc     aout vth ihyst dout vdd vss ib_disc vss discriminator
Caout     aout        vss    0.5p
Cdout     dout        vss    1p
.ends shaper_loop

* ----------------------------------------------------------------------------
* Two copies of each loop: voltage and current injection in one AC run
* ----------------------------------------------------------------------------
* Every analysis solves the operating point again, and a second solve of
* this deck failed at ss_cold, so all four injections share one solve. That
* solve is a 200 us transient from power-up: Newton's method and source
* stepping can end in a false state with the restore path on (ss_cold).
* Its steps are 20 ns: with 100 ns the transient stopped with too small a
* step at ff transistors, 3.0 V and 85 C.
xcsa_v     drive_cv  load_cv  csa_loop     vinj=1
xcsa_i     drive_ci  load_ci  csa_loop     iinj=1
xshaper_v  drive_sv  load_sv  shaper_loop  vinj=1
xshaper_i  drive_si  load_si  shaper_loop  iinj=1

.control
set wr_singlescale
set wr_vecnames
optran 0 0 0 20n 200u 0
ac dec 20 10 10g

let vdriver_v_re  = real(v(drive_cv))
let vdriver_v_im  = imag(v(drive_cv))
let vload_v_re    = real(v(load_cv))
let vload_v_im    = imag(v(load_cv))
let iforward_v_re = -real(i(v.xcsa_v.vprobe))
let iforward_v_im = -imag(i(v.xcsa_v.vprobe))
let vdriver_i_re  = real(v(drive_ci))
let vdriver_i_im  = imag(v(drive_ci))
let vload_i_re    = real(v(load_ci))
let vload_i_im    = imag(v(load_ci))
let iforward_i_re = -real(i(v.xcsa_i.vprobe))
let iforward_i_im = -imag(i(v.xcsa_i.vprobe))
wrdata csa_loop.dat vdriver_v_re vdriver_v_im vload_v_re vload_v_im iforward_v_re iforward_v_im vdriver_i_re vdriver_i_im vload_i_re vload_i_im iforward_i_re iforward_i_im

let vdriver_v_re  = real(v(drive_sv))
let vdriver_v_im  = imag(v(drive_sv))
let vload_v_re    = real(v(load_sv))
let vload_v_im    = imag(v(load_sv))
let iforward_v_re = -real(i(v.xshaper_v.vprobe))
let iforward_v_im = -imag(i(v.xshaper_v.vprobe))
let vdriver_i_re  = real(v(drive_si))
let vdriver_i_im  = imag(v(drive_si))
let vload_i_re    = real(v(load_si))
let vload_i_im    = imag(v(load_si))
let iforward_i_re = -real(i(v.xshaper_i.vprobe))
let iforward_i_im = -imag(i(v.xshaper_i.vprobe))
wrdata shaper_loop.dat vdriver_v_re vdriver_v_im vload_v_re vload_v_im iforward_v_re iforward_v_im vdriver_i_re vdriver_i_im vload_i_re vload_i_im iforward_i_re iforward_i_im
.endc

.end
