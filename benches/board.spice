* ----------------------------------------------------------------------------
* board.spice    supplies, references, detector and loads of the channel
* ----------------------------------------------------------------------------
* Each supply pin sees 1 ohm of source resistance (pad, bond wire and
* board). The stimulus (the charge and vth) belongs to each deck. Supplies,
* vref and bias currents stand at their values from the start, or, with
* powered = 0, ramp together from zero over the first 10 us.

.include ../cells/channel.spice

.param ihyst_a = 1u
.param powered = 1
.param caout   = 0.5p
.param ileak   = 0

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vsupply   vdd_board   0      DC {vdd * powered} PWL(0 {vdd * powered} 10u {vdd})
Rvdd      vdd_board   vdd    1
Rvss      vss         vss_board  1
* return of vss to the board, a source so that a deck can put ripple on it
Vground   vss_board   0      DC 0
Vsupplyd  vddd_board  0      DC {vdd * powered} PWL(0 {vdd * powered} 10u {vdd})
Rvddd     vddd_board  vddd   1
Rvssd     vssd        0      1

* ----------------------------------------------------------------------------
* Reference and bias currents
* ----------------------------------------------------------------------------
Vref      vref_board  0      DC {0.8 * powered} PWL(0 {0.8 * powered} 10u 0.8)
Rref      vref_board  vref   100
Cref      vref        vss    100p
Ibcsa     vdd_board   ib_csa   DC {10u * powered} PWL(0 {10u * powered} 10u 10u)
Ibconv    vdd_board   ib_conv  DC {10u * powered} PWL(0 {10u * powered} 10u 10u)
Ibshp     vdd_board   ib_shp   DC {10u * powered} PWL(0 {10u * powered} 10u 10u)
Ibdisc    vdd_board   ib_disc  DC {10u * powered} PWL(0 {10u * powered} 10u 10u)
Ihyst     vdd_board   ihyst    DC {ihyst_a * powered} PWL(0 {ihyst_a * powered} 10u {ihyst_a})

* ----------------------------------------------------------------------------
* Detector, loads and the channel
* ----------------------------------------------------------------------------
* ileak > 0 leaks current out of in, as the signal charge does.
Cdet      in          vss    20p
Ileak     in          vss    DC {ileak}
Cdout     dout        vssd   1p
Caout     aout        vss    {caout}
Xchannel  in aout dout vref vth ihyst ib_csa ib_conv ib_shp ib_disc vdd vss vddd vssd channel
