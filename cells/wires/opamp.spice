* ----------------------------------------------------------------------------
* opamp.spice    estimated wire loads of the shaper op-amp
* ----------------------------------------------------------------------------
* Estimates before layout, about 0.1 fF per um of route.
XCw1  x     vss  cparasitic  c=15f
XCw2  xd    vss  cparasitic  c=10f
XCw3  tail  vss  cparasitic  c=18f
XCw4  out   vss  cparasitic  c=20f
XCw5  inp   vss  cparasitic  c=10f
XCw6  inn   vss  cparasitic  c=10f
XCw7  pb    vss  cparasitic  c=15f
XCw8  cz    vss  cparasitic  c=3f
XCw9  pbf   vss  cparasitic  c=25f
