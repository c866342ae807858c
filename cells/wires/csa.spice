* ----------------------------------------------------------------------------
* csa.spice    estimated wire loads of the charge amplifier
* ----------------------------------------------------------------------------
* Estimates before layout, about 0.1 fF per um of route.
XCw1  in    vss cparasitic c=60f
XCw2  fold  vss cparasitic c=40f
XCw3  hz    vss cparasitic c=15f
XCw4  out   vss cparasitic c=20f
XCw5  vbn   vss cparasitic c=20f
XCw6  vbp   vss cparasitic c=10f
XCw7  vcn   vss cparasitic c=15f
XCw8  vcp   vss cparasitic c=5f
