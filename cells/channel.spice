* ----------------------------------------------------------------------------
* channel.spice    readout channel: core, shaper and discriminator
* ----------------------------------------------------------------------------

.include core.spice
.include shaper.spice
.include ../build/cells/discriminator.spice

.subckt channel in aout dout vref vth ihyst ib_csa ib_conv ib_shp ib_disc vdd vss vddd vssd

*              in  fb       csa_out  pz  vref  vdd  vss  ib_csa  ib_conv
xcore          in  csa_out  csa_out  pz  vref  vdd  vss  ib_csa  ib_conv  core

*              pz  aout  vref  vdd  vss  ib_shp  out         fb
xshaper        pz  aout  vref  vdd  vss  ib_shp  shaper_out  shaper_out  shaper

* The discriminator has supply pins of its own, so that the edges of dout
* do not reach the charge amplifier's input through the supply. Its ground
* vssd carries no substrate tap; its NMOS bodies (sub) go to vss, the one
* net that taps the p-substrate.
*              aout  vth  ihyst  dout  vdd   vss   ib       sub
xdiscriminator aout  vth  ihyst  dout  vddd  vssd  ib_disc  vss  discriminator

* Loads of the macro's straps between the blocks, from its extraction
* (tools/straps.py, the macro's wiring less that of the blocks, rounded up);
* each block's own wiring is in its extraction. The macro's bare netlist
* leaves these out.
XCw1  pz          vss  cparasitic  c=40f
XCw2  aout        vss  cparasitic  c=25f
XCw3  shaper_out  vss  cparasitic  c=10f
XCw4  vref        vss  cparasitic  c=60f
XCw5  csa_out     vss  cparasitic  c=75f

.ends channel
