* ----------------------------------------------------------------------------
* shaper.spice    Sallen-Key shaper stage around the op-amp
* ----------------------------------------------------------------------------

.include ../build/cells/opamp.spice

.subckt shaper pz aout vref vdd vss ib_shp
*          inp   inn   out   vdd   vss   ib
xopamp     inp   inn   aout  vdd   vss   ib_shp  opamp
xnetwork   pz    aout  inp   inn   vref  vss     sallen_key
.ends shaper

* ----------------------------------------------------------------------------
* Sallen-Key network and gain resistors
* ----------------------------------------------------------------------------
* Loaded together with the pz network in the core, the network's poles are a
* real pole and a complex pair (w0 x tau = 1.5, Q = 0.6). The stability bench
* breaks the op-amp loop between xopamp and this subcircuit.

.subckt sallen_key pz aout inp inn vref vss

* Cs1 and Cs2 sit 15 % under the ideal-element values: the op-amp's finite
* bandwidth and the rppd body capacitance slow the stage by about as much.
* Narrow rppd (0.5u) keeps that body capacitance a quarter of 1u's.
XRs1  pz    n1    vss  rppd      w=0.5u    l=92.28u   b=0  m=1  $ 47 kohm
XRs2  n1    inp   vss  rppd      w=0.5u    l=92.28u   b=0  m=1  $ 47 kohm
XCs1  n1    aout       cap_cmim  w=17.05u  l=17.05u        m=1  $ 0.439 pF
XCs2  inp   vref       cap_cmim  w=22.38u  l=22.38u        m=1  $ 0.755 pF

* Gain 3.08 rather than 3 restores the 11.7 mV/fC that the real op-amp
* loses at the peak.
XRf1  aout  inn   vss  rppd      w=0.5u    l=40.65u   b=0  m=1  $ 20.8 kohm
XRf2  inn   vref  vss  rppd      w=0.5u    l=19.42u   b=0  m=1  $ 10 kohm

* phase lead past the pole of Rf1 || Rf2 with the op-amp input (about 0.4 pF)
XCf   aout  inn        cap_cmim  w=8.89u   l=8.89u         m=1  $ 0.12 pF

.ends sallen_key
