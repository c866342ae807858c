Core layout
===========

The core (charge amplifier, current conveyor and pole-zero network) is drawn
by one Magic Tcl script, ``layout/core.tcl``, from the kit's own device
generators. The script reads the devices, their sizes and their nets from the
bare leaf netlists (``make bare``), so a resized or rewired device follows the
netlist. A new device goes to an extra row at the top until the script's
row table gives it a place, and the Magic log names it. ``make layout``
runs it in batch and writes ``build/layout/core.gds``, after
``layout/fix_gds.py`` has added the EXTBlock and nSD layers that Magic leaves
out of IHP resistors.

.. image:: plots/core_layout.png
   :width: 40%

1 Floorplan
-----------

Devices stand in rows, each with a routing channel. Every drain, source, gate
and guard-ring column rises on metal2 to a metal3 strap beside its device, a
metal4 drop takes each strap to the net's metal3 track in the channel, and
nets that leave a row run on metal4 spines along the right edge, where the
pins are. The ``in`` pin is on the left edge, at the end of the input
device's own strap. The rows are listed from the bottom.

==============  ===========================================================
Row             Contents
==============  ===========================================================
input_a         input device units XM1a to XM1d, a dummy at each end
input_b         XM1e to XM1h, mirrored, a dummy at each end
sink_a, _b      folding sink XMsink in five units, cascode XMcn in two
csa_p           cascode load, clamp, Cc, cascode and filter bias mirrors
csa_n           output follower, bias chain, conveyor bias, recovery sink
caps_b          bias filter capacitor XCf2, the Cz and Cf array, Cp
out_n           XMbal and the ten units of XMbpz, dummies at the ends
out_p           XMo1 and the ten units of XMo2, dummies at the ends
resistors       every rppd and rhigh of both cells, and Rp
conv_p1 to _3   conveyor follower, mirrors, trip comparators, restore path
caps_a, c, d    bias filter capacitors XCvcn, XCvcn2, XCvcn3, XCf1, XCf1b and
                XCf1c
==============  ===========================================================

The charge amplifier's rows sit next to the input device, and the Cz array
next to them, so that in, fb, csa_out, pz and the amplifier's
high-impedance node hz stay short. These five nets, and the restore trip
level vts, the conveyor's level shift s1, its comparator output do and the
recovery gate, also keep 1 um gaps to their neighbours in every strap and
channel, are spread apart in each stack, and run on the outermost spines,
each between two narrow vss spines. In the row conv_p3, Mrl, the only
device there on in, sits at the right end beside the spines, so that in's
track runs nowhere beside restore_gate's.

The core measures 247.2 um by 669.6 um (165 500 um2, the ``core.area_um2``
figure of ``signoff run signoff/core.toml --only drc,lvs,pex`` with s1, do
and recovery_gate as quiet nets, failure note 27). The bias filter
capacitors take about a fifth of it.

2 Matched groups
----------------

The matching scheme of each group is given in the table below.

================  ==========================================================
Group             Scheme
================  ==========================================================
input device      eight units of 40 fingers (10 um by 0.45 um) in two rows
                  of four, the upper row mirrored so that both rows' gates
                  face one 2 um metal3 strap between them, which carries
                  nothing else and ends at the ``in`` pin; every unit has
                  its own guard ring, shared with its neighbours where they
                  abut, and a four-finger dummy closes each row's ends
Cz and Cf         35 units of 8.12 um in five rows of seven: Cf in the
                  centre, the ten Cz units around it, and the
                  outer ring and inner corners dummy units with both plates
                  on vss, so that Cz and Cf share one centroid; top plates
                  (fb) joined on TopMetal1, Cz bottom plates (pz) on metal5
out1 and out2     one row of 2 um by 6 um PMOS units: five XMo2 units, XMo1,
                  five XMo2 units, with a dummy at each end
balancing sinks   the same pattern for XMbal and XMbpz in 2 um by 10 um NMOS
                  units, in the row below
Rp and XR         series rppd segments (four of 30.45 um and fourteen of
                  28.11 um) with a dummy segment on vss at each end
================  ==========================================================

Parallel fingers merge in LVS, so the large devices are drawn with wider
fingers than the netlist's where that shortens them (XMsink, XMs and a few
more, listed in the script's ``split`` table). Total width and length agree
with the netlist.

The conveyor's reference XMs (200 um by 6 um) is not in the out1 and out2
row: a hundred 2 um units would make that row about 640 um long. It stands
in its own row with 20 um fingers, so narrow-width effects can move the
attenuation between XMs and out1 by a few percent. out2/out1, which the
pole-zero cancellation rests on, is set by identical 2 um units and does not
move with it.

3 Sign-off
----------

``signoff run signoff/core.toml --only drc,lvs`` passes: no error in the
kit's KLayout decks (10 s) and an LVS match (5 s). ``make layout`` takes
about 3 s and ``signoff extract signoff/core.toml core`` about 4 s. The
planted fault ``tests/faults/cz_unit_as_dummy.patch`` is caught by LVS
(``signoff run signoff/core.toml --only faults``).

4 Extracted capacitance
-----------------------

The table compares the wiring capacitance of the extracted core with the
estimated wire loads that the schematic carries (``cells/wires``). Each
extracted figure is the sum of every capacitor on the net in the
netlist that ``signoff run signoff/core.toml --only pex`` extracted from
the layout of commit 5b63549; the estimate sums the charge amplifier's and the conveyor's entries
for the net.

=====================  ==========  =========
Net                    Extracted   Estimated
=====================  ==========  =========
in                     626 fF      70 fF
csa_out and fb joined  175 fF      30 fF
pz                     242 fF      240 fF
hz (charge amplifier)  154 fF      15 fF
=====================  ==========  =========

At in, about 300 fF couple to vdd and 90 fF to the folding node, mostly inside the
input device's own finger wiring, which adds about 2 % to the 26 pF that the
input sees. At pz, about 120 fF go to vss, mostly through the Cz plates and
Cp. The estimate of pz is this extracted figure, and Cp is 0.47 pF in place
of the 0.70 pF of the plan, so that pz carries 0.71 pF on either netlist
(failure note 22 of the core layout). The figures are from the extraction
of commit 5b63549.
Wiring between fb and in adds to Cf and wiring between fb and pz adds to Cz,
so both move the ratio Cz/Cf that the pole-zero cancellation rests on: the
extraction gives 2.4 fF and 11.3 fF (each with 0.56 fF for every unit that
Magic reports beside the capacitor itself), which puts the ratio at 9.87
against 10.

The charge amplifier's gain and speed are most sensitive to hz, whose wiring
adds to the compensation capacitor Cc. With Cc at the far end of the core,
hz carried 340 fF and the 20 fC peak at aout fell from 10.3 mV/fC
(schematic) to 7.9 mV/fC; removing hz's and fold's wiring from that netlist
alone brought it back to 9.8 mV/fC. Cc now sits in the row of the cascode
load, and hz is routed as a quiet net.

5 Figures on the extracted core
------------------------------

Every bench of ``signoff run signoff/channel.toml`` simulates the core from
its lean extraction (``make lean``), with the shaper and the discriminator as
schematics; ``signoff run signoff/core.toml`` adds the noise and gates benches
to DRC and LVS. The figures below are from the CI run of commit 342173e, a
.noise estimate for the ENC; the README and the datasheet give every row.

=======  ==========  ============  ============  ========  =========
Corner   ENC (e-)    Gain (mV/fC)  Peaking (ns)  INL (%)   INL 80 fC
=======  ==========  ============  ============  ========  =========
tt       523.7       10.94         100.23        0.263     0.341
ss_hot   557.5       10.32         120.20        0.248     0.270
ss_cold  452.2       10.38         111.77        0.180     0.232
ff_cold  497.1       11.48         83.67         0.354     0.456
=======  ==========  ============  ============  ========  =========

The undershoot is at most 0.025 %. The gain at aout is about 3 % under the
schematic's at tt (11.29 mV/fC, ``doc/extracted.rst``). The INL was about
twice the schematic's before s1, do and the recovery gate became quiet nets
(failure note 27); it is now 0.18 to 0.35 % against the schematic's 0.24 to
0.40 % (CI run of commit 508ff1e).

The gates bench probes the labelled nets of the drawn core by their flat
names, ``xchannel.xcore.xconveyor_restore_gate``: signoff did not map the
schematic form onto the extracted core below the channel's instance.

Discriminator
=============

The discriminator is drawn by its own Magic script,
``layout/discriminator.tcl``, from the kit's device generators, with every
size and net read from the bare netlist (``make bare``), so a resized
device is drawn resized. ``make layout`` writes
``build/layout/discriminator.gds``; the Magic log gives the block's size and
its port pads, and names any device drawn with other than its netlist's
fingers. Only Metal1 to Metal4 are drawn: Metal5 and TopMetal1 stay free
over the whole block for the macro's straps.

.. image:: plots/discriminator_layout.png
   :width: 40%

1 Floorplan
-----------

The block measures 97.45 um by 76.54 um, its lower left corner at 0 0. Three
rows of devices stand from aout's edge (the bottom, towards the shaper) to
dout's (the top). Each row has a channel of metal3 tracks on either side,
one for its gates and one for its drains, sources and guard rings; every
terminal rises on metal2 to its net's track, and a net that joins two
channels runs on a metal4 spine at a fixed x. The spines of the ports run on
to their pads at the edge.

=======  ==================================================================
Row      Contents
=======  ==================================================================
input    input pair XMP2 and XMP3 with dummies, MP4, tail source MP1, bias
         diode MP0, hold capacitor MC1; gates at the bottom
mirror   mirror XMN2 and XMN3 with dummies, second stage MN4 in its middle
output   bias mirror MN0 and MN1, hysteresis MN5, MN6, MN9 and MN7, the
         three inverters; drains at the top, under the pads
=======  ==================================================================

Every port is a labelled Metal4 pad 2 um high in the top cell, in um from
the block's lower left corner:

======  ======  ================  ==============
Port    Edge    x                 y
======  ======  ================  ==============
aout    bottom  26.38 to 28.38    0.00 to 2.00
vth     top     7.96 to 9.96      74.54 to 76.54
ihyst   top     0.96 to 2.96      74.54 to 76.54
dout    top     64.46 to 66.46    74.54 to 76.54
vdd     top     67.46 to 73.46    74.54 to 76.54
vss     top     77.46 to 83.46    74.54 to 76.54
ib      top     3.96 to 5.96      74.54 to 76.54
sub     top     84.46 to 90.46    74.54 to 76.54
======  ======  ================  ==============

2 Pair, mirror and the first stage's output
-------------------------------------------

The input pair (two 40/1 um PMOS in eight 5 um fingers) is one abutted row
of four-finger units, ABBA (XMP2, XMP3, XMP3, XMP2), with a two-finger dummy
at each end on the pair's own well and body, tail. The mirror (two 24/4 um
NMOS in four 6 um fingers) is one row of two-finger units, ABBA again, with
a one-finger dummy at each end and MN4 between the two XMN3 units, so that
both devices keep one centroid; it stands centred over the pair, and aout
and the first stage's output x leave on spines at the pair's centre line.

x is the node whose capacitance sets the trip delay at small overdrive. The
pair's and MP4's units have their sources in the outer columns, so their
drains lie between source columns and never beside a guard ring, and MN4 is
turned in its row so that its gate lands in the drain channel beside x's
track. x carries 18.0 fF of wiring in the lean extraction (6.9 fF of it to
tail, inside the pair's own finger wiring), against the schematic's 6 fF
estimate; the first drawing carried 35 fF and was twice as slow (failure
note 4 of the discriminator layout).

3 The sub port
--------------

In SG13G2 every NMOS body is the one p-substrate, and Magic joins every net
that taps it. The discriminator's ground vss is vssd in the channel, kept
apart from vss so that dout's edge currents return through vssd's own
supply and not through the detector's reference (the plan, section 11 item
2). vss therefore carries no substrate tap: the NMOS guard rings are the
block's only ptap, and they are on the port ``sub`` with the mirror's
dummies. Every NMOS body names sub in the schematic, and the channel ties
sub to vss, the one net that taps the substrate. LVS matches sub and vss as
two nets.

4 Sign-off and figures
----------------------

``signoff run signoff/discriminator.toml -j 2`` on the sources of commit
efa504b, after ``make netlists bare lean``, ends in ``SIGNOFF PASS``: DRC
clean in the kit's KLayout decks, LVS matched, pex, and the trip-delay row
at the four corners (34 s). The lean netlist has the schematic's 21 devices
(77 drawn fingers merged with m, 6 dummies dropped) and keeps 366.7 of the
367.3 fF of wiring that Magic extracted.

The row steps aout 5 mV past vth through the low-pass resistor (2.01 kohm),
with 1 pF on dout, ihyst 1 uA and vth = vref + 30 mV, and reads the delay
from aout's crossing of vth to dout at half swing (``benches/trip_delay.sp``,
``signoff sim signoff/discriminator.toml trip_delay``, with ``--schematic``
for the bare schematic). Its bounds are 18 to 38 ns.

================================  ======  ======  =======  =======
Trip delay at 5 mV (ns)           tt      ss_hot  ss_cold  ff_cold
================================  ======  ======  =======  =======
drawn, lean extraction            27.0    32.2    27.5     23.0
schematic with estimated wires    24.7    29.4    25.4     21.1
bare schematic                    21.9    25.6    22.3     19.1
first drawing, lean extraction    48.4    59.6    49.4     39.5
================================  ======  ======  =======  =======

The schematic with estimated wires is the netlist that the channel's
sign-off used before the discriminator was drawn; its row was run by hand
with the same deck and models. The channel's function bench on the drawn
discriminator and the lean drawn core (``signoff sim signoff/channel.toml
function --corner tt --samples 0``, and the same at ff_cold, commit
800f79a) gives no wrong decision and one dout pulse for the near-threshold
charge at both corners, in all three settings, with overload recovery at
0.13 % (tt) and 0.13 % (ff_cold). The function bench was not run at ss_hot
and ss_cold, and no other bench of the channel has run on the drawn
discriminator.
