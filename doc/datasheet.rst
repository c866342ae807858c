.. ---------------------------------------------------------------------------
.. datasheet.rst    pukeko-front readout channel datasheet
.. ---------------------------------------------------------------------------

pukeko-front: charge-sensitive readout channel
==============================================

1 Description
-------------

pukeko-front reads one strip of a Micromegas-type gaseous detector. It is
hard IP on IHP SG13G2 with sg13_hv devices at 3.3 V. A charge amplifier
integrates the strip charge on a 100 fF feedback capacitor. An attenuating
current conveyor closes its DC loop, and the conveyor's second output, ten
times the first, drives the pole-zero node, so the amplifier's decay is
cancelled by a capacitor ratio and a mirror ratio alone. A Sallen-Key stage
shapes the pulse to a peak about 100 ns after the charge, a 15.9 MHz
low-pass removes the shaper's noise above the signal band, and a
continuous-time discriminator with release-side hysteresis gives the hit
output dout. The block diagram below shows the signal path.

.. code-block:: text

             Cf 100 fF
           +----||-----+
           |           |
    in ----+--[ CSA ]--+-- csa_out --+--[ Cz 1 pF ]--+-- pz --[ Sallen-Key x3 ]--[ low-pass ]-- aout --[ discriminator ]-- dout
    20 pF  |                         |            Cp | Rp 62 kohm to vref                                      vth, ihyst
           |      [ conveyor ]       |               |
           +-- out1 ----+ +-- out2 (x10) ------------+
           +-- restore -+   (restore and recovery copied x10 into pz)

The charge amplifier, the conveyor and the pole-zero network form the core.
The core, the shaper and the discriminator are each drawn in Magic and
assembled into one macro, 247.0 um wide and 976.8 um tall, with its pins on
the edges (section 7). The leaf cells are drawn as circuits in xschem.

.. image:: plots/csa_schematic.png
   :width: 100%

.. image:: plots/conveyor_schematic.png
   :width: 100%

.. image:: plots/opamp_schematic.png
   :width: 100%

.. image:: plots/discriminator_schematic.png
   :width: 100%

The discriminator's picture predates two changes in its schematic: the NMOS
bodies are on the port sub, and the bias hold capacitor C1 is MC1, a 24/2 um
PMOS gate capacitor from vdd to pb.

2 Features
----------

The figures below come from the CI run named in section 4, on the
transistors with every block from its lean extraction.

- ENC of 522 e- rms at 20 pF at tt and at most 557 e- over the corners
  (.noise estimate on the lean extractions of the drawn blocks).
- Linear range 1 to 80 fC with INL at most 0.49 % of full scale.
- Peaking time 85 to 122 ns for an instantaneous charge, no undershoot
  above 0.03 % of the peak.
- Pole-zero cancellation by a capacitor ratio and a mirror ratio, held
  through overloads: a 1 pC charge gives one dout pulse and a normal
  response 10 us later.
- Threshold and hysteresis set at pins; the rising trip does not depend
  on the hysteresis.
- 10.5 mW at 3.3 V, 3.0 to 3.6 V and -20 to 85 C.
- One hard macro of 247.0 by 976.8 um with pins on its edges and a LEF
  abstract; copies abut at a 247.0 um pitch.

3 Pins
------

The table gives each pin with its conditions. Each supply pin is fed
through 1 ohm in the benches, and each bias input sinks its current from
the bench into a diode-connected device.

.. list-table::
   :header-rows: 1
   :widths: 10 12 18 60

   * - Pin
     - Type
     - Nominal
     - Conditions and function
   * - in
     - analog input
     - about vdd - 0.7 V
     - detector strip; 20 pF detector to vss; detector leakage up to 1 nA
       either way (section 6)
   * - vdd, vss
     - supply
     - 3.3 V, 0 V
     - charge amplifier, conveyor and shaper; 3.0 to 3.6 V
   * - vddd, vssd
     - supply
     - 3.3 V, 0 V
     - discriminator and its output stage, apart from vdd and vss so that
       dout's edges stay off the input
   * - ib_csa, ib_conv, ib_shp, ib_disc
     - bias
     - 10 uA each
     - charge amplifier, conveyor, op-amp and discriminator
   * - ihyst
     - bias
     - 1 to 5 uA
     - release-side hysteresis, 3.1 to 4.3 mV per uA at aout
   * - vref
     - reference
     - 0.8 V
     - DC level of pz and aout; carries the shaper's feedback current, so it
       must be low impedance (100 ohm with 100 pF in the benches)
   * - vth
     - reference
     - vref + 30 mV
     - threshold; at least vref + 5 mV per uA of ihyst + 12 mV
   * - aout
     - analog output
     - vref + 11.2 mV/fC at tt
     - behind the on-chip low-pass (2.01 kohm, 4.99 pF); at most 2 pF of
       load; the benches load it with 0.5 pF
   * - dout
     - digital output
     - 0 or vddd
     - high from aout rising through vth until aout falls below vth minus
       the hysteresis; drives 1 pF

4 Electrical characteristics
----------------------------

The table below gives every row of the specification and the project's own
rows with their least, typical and greatest value over the four corners (tt
at 3.3 V and 27 C; ss_hot at 3.0 V and 85 C; ss_cold at 3.0 V and -20 C;
ff_cold at 3.6 V and -20 C, each with its resistor and capacitor corner).
It is written by ``tools/characteristics.py`` from the values that
``signoff run`` left in the CI run named in its head. Every figure comes from
the transistors with every block from its lean extraction (capacitance
only) and the straps between them as the loads of the macro's extraction,
except function_threshold_min, which comes from the whole macro's lean
extraction, and the model rows, which come from the Python model whose parameters
are fitted to block runs at the same corner. ENC is a .noise estimate.
Mismatch rows are taken over 30 fixed-seed samples at tt.

.. include:: characteristics.rst

5 Typical performance curves
----------------------------

The pulse at aout for 20 fC at the four corners, and the deviation of the
peak from the line fitted over 1 to 60 fC, come from the pulse and
linearity benches of the CI run named in section 4 (lean drawn core). They
are drawn by ``tools/plots.py``.

.. image:: plots/pulse.png

.. image:: plots/linearity.png

ENC against detector capacitance, the model's INL curve to 80 fC and time
over threshold against charge up to 1 pC come from the model at the four
corners, with the transistors' points that its bench simulates beside it
(``doc/model_curves.rst``, drawn by ``model/curves.py`` from ``make
model-curves`` on commit bc52609, lean drawn core). The model's ENC lies
1.5 to 2.7 % above the transistors' .noise estimate at 20 pF. Its time over
threshold follows the transistors' shape, including the shorter time at
200 fC once the restore path acts, and lies within 5.3 % of the
transistors' at 5, 20, 50, 100 and 500 fC and 1 pC at every corner; at
200 fC, where the restore path's release decides, it is 26.5 % short at
ff_cold and 10.6 % long at ss_cold (failure note 6 of the model). Its INL
lies within 0.11 % of full scale of the transistors' at the model bench's
five charges.

.. image:: plots/model_enc.png

.. image:: plots/model_inl.png

.. image:: plots/model_tot.png

The threshold offset over 200 fixed-seed mismatch samples at tt comes from
``make mismatch`` on the lean drawn core (``doc/mismatch.rst``), drawn by
``tools/plots.py``.

.. image:: plots/offset.png

6 Application notes
-------------------

6.1 Threshold and hysteresis
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

dout rises when aout passes vth, whatever ihyst is, so the threshold in
charge is (vth - vref) divided by the gain. It falls when aout drops under
vth minus the hysteresis, 3.1 to 4.3 mV per uA of ihyst (hysteresis bench
of ``make crossings`` on the drawn blocks, commit 7839b4d). ihyst must be at
least 1 uA: below it a slow ramp chatters at ff_cold. vth - vref must be at
least 5 mV per uA of ihyst plus 12 mV, so that the release level stays
above the baseline with three sigma of threshold offset and 1 nA of
leakage; at ihyst 1 uA that is 17 mV, 1.6 fC at the typical gain.

6.2 Detector leakage
~~~~~~~~~~~~~~~~~~~~

Leakage at in is carried by the conveyor's out1 and copied ten times into
Rp, so it shifts the baseline at aout by about 0.17 fC per nA and csa_out by
about 20 mV per nA (the plan's hand estimates, not a run). Every function row was met with 1 nA either way at all
seven corners and crossings on the drawn blocks of commit 7839b4d
(``doc/crossings.rst``).

6.3 aout loading
~~~~~~~~~~~~~~~~

aout sits behind the on-chip low-pass of 2.01 kohm and 4.99 pF. A load of 2
pF moves its pole from 15.9 to 11.3 MHz and adds about 5 ns of peaking time
at ss_hot: 126.1 ns against 121.5 ns with the benches' 0.5 pF (``make
crossings`` and CI on the drawn blocks, commits 7839b4d and 222f3c6). A resistive load draws from the low-pass and shifts the baseline;
a 1 Mohm probe to ground moves it by about 1.6 mV (0.8 uA through 2.01 kohm,
worked by hand).

6.4 Supply ripple
~~~~~~~~~~~~~~~~~

The ripple bench puts 1 mV at 1 MHz on vdd, then on vss, and gives the
input charge whose pulse peaks as high at aout as the ripple does. The
input device is referred to vdd, and the charge amplifier holds its
gate-source voltage, so in follows vdd; the detector is referred to vss.
Either way the ripple drives the 20 pF detector, and 1 mV at 1 MHz acts
like about 17 fC at tt, six times the 2.7 fC threshold at vth = vref + 30 mV. vdd must
therefore be filtered, and the detector returned to vss, to well under
0.1 mV of ripple in the shaper's band. The table gives the figures at the
four corners.

.. include:: ripple.rst

6.5 Power-up
~~~~~~~~~~~~

At power-up in starts near 0 V and csa_out at its ceiling; the restore path
charges the input and releases once csa_out returns within about 1 V of its
baseline. Meanwhile aout stands at its ceiling and dout is high. The table
gives the moment from which dout stays low (its last power-up edge) and the
moment from which the channel is settled, from the startup bench of the CI
run named in section 4 (supplies and biases ramped from 0 V over 10 us).

.. include:: powerup.rst

6.6 Pile-up at high rate
~~~~~~~~~~~~~~~~~~~~~~~~

After its peak the pulse does not return to the baseline at once: 1 us
after the peak of 20 fC it still stands 0.69 % of the peak above it at tt
(pulse bench, commit 9887792), falling with about 0.6 us, set by the charge amplifier's cascode gate
filter (failure note 16 of the charge amplifier). At 100 kHz this tail is
gone before the next pulse (the baseline_shift row, section 4). The
pile-up bench sends 40 pulses of 16 fC at 1 MHz; the table gives the level
just before the 40th pulse, the highest level before any pulse, and the
40th peak's change against the first, all in percent of the first peak
and measured from the quiet baseline before the first pulse. The figures
are from ``signoff sim signoff/channel.toml pileup ripple --corner
tt,ss_hot,ss_cold,ff_cold --samples 0`` on the sources of commit 461e852,
with every block from its lean extraction. No mismatch samples were run.

=======  ================  ==============  ===============  ===============
Corner   first peak (mV)   level before    highest level    40th peak
                           40th pulse      before a pulse   against first
=======  ================  ==============  ===============  ===============
tt       178.9             0.96 %          0.98 %           +2.11 %
ss_hot   167.9             1.25 %          1.25 %           +2.10 %
ss_cold  168.2             1.09 %          1.12 %           +1.83 %
ff_cold  189.0             0.76 %          0.78 %           +2.23 %
=======  ================  ==============  ===============  ===============

At 1 MHz the threshold in charge therefore falls by about 1 % of a 16 fC
pulse (0.16 fC), and a peak reads about 2 % high against an isolated one.

7 Layout
--------

The channel is one hard macro of 247.0 um by 976.8 um (241 300 um2). Its
width is the core's and the pitch of a multi-channel array: copies abut on
their left and right edges, where the supply straps end. The core stands at
the bottom with in on the left edge beside the input device; the shaper and
the discriminator stand above it, and aout, dout, vth, ihyst, vref and the
bias pins are on the top edge, about 900 um from in. The supplies run as
TopMetal1 straps across the whole width: vdd and vss above the core, and
vss again with vddd and vssd above the discriminator. vss and vssd are two
pins and two nets, and only vss taps the substrate. Magic writes the LEF
abstract with every pin's geometry and the rest as obstruction.

.. image:: plots/channel_layout.png
   :width: 30%

The table gives each pin's place, in um from the macro's lower left corner.

.. list-table::
   :header-rows: 1
   :widths: 16 14 30 40

   * - Pin
     - Layer
     - x
     - y
   * - in
     - Metal3
     - 0 to 6.9 (left edge)
     - 18.3 to 20.5
   * - vth, ihyst, ib_disc, dout
     - Metal5
     - 8.5, 1.5, 4.5 and 65.0, each 0.6 wide
     - top edge, 976.8
   * - ib_shp, ib_csa, ib_conv, vref, aout
     - Metal5
     - 199.2, 207.3, 210.8, 217.1 and 225.0, each 0.6 wide
     - top edge, 976.8
   * - vdd
     - TopMetal1
     - 0 to 247.0
     - 679.1 to 684.1
   * - vss
     - TopMetal1
     - 0 to 247.0
     - 686.1 to 691.1 and 949.3 to 954.3
   * - vddd, vssd
     - TopMetal1
     - 0 to 247.0
     - 956.3 to 961.3, 963.3 to 968.3

The blocks measure 247.0 by 669.6 um (core), 233.1 by 164.7 um (shaper) and
101.6 by 76.5 um (discriminator). ``doc/layout.rst`` describes each block's
floorplan, its matched groups and the macro's straps.

8 Verification
--------------

CI runs ``signoff run`` on five configurations. signoff/channel.toml
simulates the whole channel with every block from its lean extraction, made
from the block's current GDS by ``make lean``, and the straps between the
blocks as loads taken from the macro's extraction, at the four corners, with
30 fixed-seed mismatch samples at tt for the threshold offset and the
undershoot, and holds every row of section 4. signoff/core.toml,
shaper.toml and discriminator.toml hold each block's DRC, its LVS against
its schematic and one row of its own (the core's ENC and switch gates, the
shaper's 20 fC gain, the discriminator's trip delay). signoff/macro.toml
holds the macro's DRC, its LVS against the channel's schematic, its LEF
abstract and the function sequence at the least threshold on the whole
macro's extraction. Two faults are planted in circuits (the low-pass
resistor drawn long, caught by the peaking time; a Sallen-Key resistor
drawn ten times long, caught by the model's peaking time; both redraw the
shaper and rebuild its lean netlist) and one in the layout (a Cz unit drawn
as a dummy, refused where the lean netlist is made, by signoff's match).
The records outside CI are ``doc/extracted.rst`` (the lean netlist against
the finger-by-finger extraction, the benches' step limits, and the rows
before and after the shaper and the discriminator were drawn),
``doc/mismatch.rst`` (200 offset samples), ``doc/crossings.rst`` (the
crossings of the specification's ranges that no corner covers) and
``doc/model_curves.rst``. Every unmet figure and unbuilt part is listed in
signoff/pending.
