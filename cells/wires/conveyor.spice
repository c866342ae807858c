* ----------------------------------------------------------------------------
* conveyor.spice    estimated wire loads of the current conveyor
* ----------------------------------------------------------------------------
* Estimates before layout, about 0.1 fF per um of route; pz carries the
* extracted figure of the drawn core, 242 to 243 fF of Cz's bottom plates and
* wiring, rounded.
XCw1  sense  vss cparasitic c=10f
XCw2  in     vss cparasitic c=10f
XCw3  pz     vss cparasitic c=240f
XCw4  x      vss cparasitic c=20f
XCw5  d      vss cparasitic c=10f
XCw6  s1     vss cparasitic c=5f
XCw7  co     vss cparasitic c=3f
XCw8  restore_gate  vss cparasitic c=3f
