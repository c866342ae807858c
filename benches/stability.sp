* stability.sp    phase margins of the charge amplifier and shaper loops

* ----------------------------------------------------------------------------
* Cells, supplies and references
* ----------------------------------------------------------------------------
* Each loop is built from its leaf cells and broken at one wire by a Tian
* probe: a series voltage source and a shunt current source. Everything that
* loads the loop in the channel loads it here too.
.include ../cells/channel.spice
.param vdd = 3.3

Vsupply   vdd_board   0      {vdd}
Rvdd      vdd_board   vdd    1
Rvss      vss         0      1
Vref      vref_board  0      0.8
Rref      vref_board  vref   100
Cref      vref        vss    100p
Vth       vth_board   0      0.831
Rth       vth_board   vth    1k

* ----------------------------------------------------------------------------
* Charge amplifier loop, broken at the follower output
* ----------------------------------------------------------------------------
Cdet1     in1         vss    20p
Ibcsa1    vdd_board   ib_csa1   10u
Ibconv1   vdd_board   ib_conv1  10u
Ibshp1    vdd_board   ib_shp1   10u
Ibdisc1   vdd_board   ib_disc1  10u
Ihyst1    vdd_board   ihyst1    1u
*         in   fb        out     vdd  vss  ib
xcsa1     in1  csa_out1  drive1  vdd  vss  ib_csa1  csa
Vcsa      csa_out1    drive1   DC 0 AC 1
Icsa      0           csa_out1 DC 0 AC 0
xconv1    csa_out1    in1   pz1   vdd  vss  ib_conv1  conveyor
xpz1      csa_out1    pz1   vref  vss  pz_network
xshaper1  pz1         aout1 vref  vdd  vss  ib_shp1   shaper
xdisc1    aout1 vth ihyst1 dout1 vdd vss ib_disc1 discriminator
Caout1    aout1       vss    0.5p
Cdout1    dout1       vss    1p

* ----------------------------------------------------------------------------
* Shaper loop, broken at the op-amp output, fed from a real core
* ----------------------------------------------------------------------------
Cdet2     in2         vss    20p
Ibcsa2    vdd_board   ib_csa2   10u
Ibconv2   vdd_board   ib_conv2  10u
Ibshp2    vdd_board   ib_shp2   10u
Ibdisc2   vdd_board   ib_disc2  10u
Ihyst2    vdd_board   ihyst2    1u
xcore2    in2  csa_out2  pz2  vref  vdd  vss  ib_csa2  ib_conv2  core
*         inp   inn   out     vdd  vss  ib
xopamp2   inp2  inn2  drive2  vdd  vss  ib_shp2  opamp
Vshaper   aout2       drive2   DC 0 AC 0
Ishaper   0           aout2    DC 0 AC 0
xsk2      pz2   aout2  inp2  inn2  vref  vss  sallen_key
xdisc2    aout2 vth ihyst2 dout2 vdd vss ib_disc2 discriminator
Caout2    aout2       vss    0.5p
Cdout2    dout2       vss    1p

* ----------------------------------------------------------------------------
* Four runs: voltage then current injection, in each loop
* ----------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
ac dec 20 10 10g
alter @Vcsa[acmag] = 0
alter @Icsa[acmag] = 1
ac dec 20 10 10g
alter @Icsa[acmag] = 0
alter @Vshaper[acmag] = 1
ac dec 20 10 10g
alter @Vshaper[acmag] = 0
alter @Ishaper[acmag] = 1
ac dec 20 10 10g

let vdriver_v_re  = real(ac1.v(drive1))
let vdriver_v_im  = imag(ac1.v(drive1))
let vload_v_re    = real(ac1.v(csa_out1))
let vload_v_im    = imag(ac1.v(csa_out1))
let iforward_v_re = -real(ac1.i(vcsa))
let iforward_v_im = -imag(ac1.i(vcsa))
let vdriver_i_re  = real(ac2.v(drive1))
let vdriver_i_im  = imag(ac2.v(drive1))
let vload_i_re    = real(ac2.v(csa_out1))
let vload_i_im    = imag(ac2.v(csa_out1))
let iforward_i_re = -real(ac2.i(vcsa))
let iforward_i_im = -imag(ac2.i(vcsa))
wrdata csa_loop.dat vdriver_v_re vdriver_v_im vload_v_re vload_v_im iforward_v_re iforward_v_im vdriver_i_re vdriver_i_im vload_i_re vload_i_im iforward_i_re iforward_i_im

let vdriver_v_re  = real(ac3.v(drive2))
let vdriver_v_im  = imag(ac3.v(drive2))
let vload_v_re    = real(ac3.v(aout2))
let vload_v_im    = imag(ac3.v(aout2))
let iforward_v_re = -real(ac3.i(vshaper))
let iforward_v_im = -imag(ac3.i(vshaper))
let vdriver_i_re  = real(ac4.v(drive2))
let vdriver_i_im  = imag(ac4.v(drive2))
let vload_i_re    = real(ac4.v(aout2))
let vload_i_im    = imag(ac4.v(aout2))
let iforward_i_re = -real(ac4.i(vshaper))
let iforward_i_im = -imag(ac4.i(vshaper))
wrdata shaper_loop.dat vdriver_v_re vdriver_v_im vload_v_re vload_v_im iforward_v_re iforward_v_im vdriver_i_re vdriver_i_im vload_i_re vload_i_im iforward_i_re iforward_i_im
.endc

.end
