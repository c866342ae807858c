* ----------------------------------------------------------------------------
* shaper.spice    Sallen-Key shaper stage around the op-amp
* ----------------------------------------------------------------------------

.include ../build/cells/opamp.spice

* The op-amp's output (out) and the node that feeds the feedback network and
* the low-pass (fb) are two ports, joined by the level above, so that the
* stability bench can break the loop at ports of the drawn shaper.
.subckt shaper pz aout vref vdd vss ib_shp out fb
*          inp   inn   out   vdd   vss   ib
xopamp     inp   inn   out   vdd   vss   ib_shp  opamp
xnetwork   pz    fb    inp   inn   vref  vss     sallen_key
xfilter    fb    aout  vss   lowpass
.ends shaper

* ----------------------------------------------------------------------------
* Sallen-Key network and gain resistors
* ----------------------------------------------------------------------------
* Loaded together with the pz network in the core, the network's poles are a
* real pole and a complex pair. Every feedback element sits on the op-amp
* output, ahead of the low-pass: a feedback-zero capacitor fed through the low-pass
* would cost the loop about 35 degrees. The stability bench breaks the loop
* between the shaper's ports out and fb.

.subckt sallen_key pz out inp inn vref vss

* Rs1 and Rs2 also load pz, so their value sets the real pole with the core's
* Rp and Cz + Cp. 30.6 kohm and the smaller Cs1 and Cs2 take up the low-pass
* delay and centre the channel's peaking time.
* Narrow rppd (0.5u) keeps the body capacitance a quarter of 1u's.
XRs1  pz    n1    vss  rppd      w=0.5u    l=59.98u   b=0  m=1  $ 30.6 kohm
XRs2  n1    inp   vss  rppd      w=0.5u    l=59.98u   b=0  m=1  $ 30.6 kohm
XCs1  n1    out        cap_cmim  w=15.63u  l=15.63u        m=1  $ 0.369 pF
XCs2  inp   vref       cap_cmim  w=20.51u  l=20.51u        m=1  $ 0.634 pF

* gain 3.0, for about 11.3 mV/fC at aout at tt on the core's schematic
XRf1  out   inn   vss  rppd      w=0.5u    l=39.1u    b=0  m=1  $ 20.0 kohm
XRf2  inn   vref  vss  rppd      w=0.5u    l=19.42u   b=0  m=1  $ 10 kohm

* feedback zero at the pole of Rf1 || Rf2 with the op-amp input, for phase
* margin
XCf   out   inn        cap_cmim  w=8.89u   l=8.89u         m=1  $ 0.12 pF

.ends sallen_key

* ----------------------------------------------------------------------------
* Low-pass to aout
* ----------------------------------------------------------------------------
* It removes the op-amp's and the gain resistors' noise between the signal
* band and the loop bandwidth. The on-chip capacitor dominates, so that the
* largest aout load allowed, 2 pF, moves the corner from 15.9 to 11.3 MHz.

.subckt lowpass out aout vss
XRlp  out   aout  vss  rppd      w=1u      l=7.55u    b=0  m=1  $ 2.01 kohm
XClp  aout  vss        cap_cmim  w=57.6u   l=57.6u         m=1  $ 4.99 pF, 15.9 MHz
.ends lowpass
