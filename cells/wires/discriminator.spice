* ----------------------------------------------------------------------------
* discriminator.spice    estimated wire loads of the discriminator
* ----------------------------------------------------------------------------
* Estimates before layout: about 0.1 fF per um of route.
XCw1  aout   vss  cparasitic  c=10f
XCw2  vth    vss  cparasitic  c=10f
XCw3  tail   vss  cparasitic  c=8f
XCw4  n1     vss  cparasitic  c=6f
XCw5  x      vss  cparasitic  c=6f
XCw6  y      vss  cparasitic  c=5f
XCw7  pb     vss  cparasitic  c=10f
XCw8  ib     vss  cparasitic  c=5f
XCw9  ihyst  vss  cparasitic  c=5f
XCw10 hs     vss  cparasitic  c=3f
XCw11 hon    vss  cparasitic  c=4f
XCw12 hoff   vss  cparasitic  c=6f
XCw13 dout   vss  cparasitic  c=20f
