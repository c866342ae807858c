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

Shaper layout
=============

The shaper (the two-stage op-amp, the Sallen-Key network and the aout
low-pass) is drawn by ``layout/shaper.tcl`` from the kit's generators. Its
devices, nets and sizes (w, l, ng and each resistor's length) are read from
``build/cells/bare/shaper.spice`` and ``opamp.spice``; a device that the
script's rows do not name stops the run. Resistors are drawn in segments of
at most 30 um in an even count, so a resistor ten times longer is drawn in
ten times as many segments and still passes LVS (both planted resistor
faults are built and caught, section 4 of this part). Wires are straight
metal2 risers, metal3 tracks and metal4 trunks at places computed from the
placement; no router is used.

.. image:: plots/shaper_layout.png
   :width: 40%

1 Floorplan
-----------

The block measures 233.1 um by 164.7 um (38 399 um2, the
``shaper.area_um2`` figure), lower left corner at 0, 0. Devices stand in
four rows; below each row runs a channel of metal3 tracks, first those of
the gates of the row beneath, then those of the row's own drains, sources,
resistor ends and capacitor drops, so that wires from above and below never
share a height. Nets that join channels run on metal4 trunks to the right of
the rows, where the ports are.

==============  ===========================================================
Row (from 0)    Contents
==============  ===========================================================
0 (17 to 49)    mirror load XM3/XM4, XM6, XMB1, XMB2; Rs1 and Rs2, Rf1,
                Rf2, Cs2, Cs1 and Cf next to the trunks
1 (57 to 78)    input pair XM1/XM2
2 (86 to 92)    XM5, XM7, XMB3
3 (103 to 162)  XCB (bias filter), XClp (low-pass), Rlp, XCC, RZ, RB
==============  ===========================================================

The input pair is one row of fourteen units of four 20 um by 2 um fingers:
a dummy, three groups of XM1 XM2 XM2 XM1, and a dummy. Units abut and share
their guard ring and n-well, which is the pair's source net tail, as the
schematic has it; the dummies have every terminal on tail. The mirror load
is drawn the same way in the row below, in units of two 6 um by 3 um
fingers: a dummy, XM3 XM4 XM4 XM3, a dummy (all dummy terminals on vss).
Rs1 and Rs2 are one rppd array of four 29.99 um segments, Rs1's two then
Rs2's two, with a dummy segment on vss at each end. The trunks keep narrow
vss trunks between inp, inn and the op-amp's high-impedance nodes.

2 Ports
-------

Every port is a labelled metal4 rectangle in the top cell at the end of its
trunk, with nothing above it (layout of commit bdacebe, from the
Magic log of ``make layout``).

=======  ==================  =====================  =======
Port     x (um)              y (um)                 Edge
=======  ==================  =====================  =======
pz       211.50 to 213.90    0 to 2.40              bottom
vref     208.50 to 210.90    0 to 2.40              bottom
vdd      189.30 to 195.30    0 to 3.00              bottom
vss      227.10 to 233.10    0 to 3.00              bottom
ib_shp   198.30 to 200.70    162.33 to 164.73       top
fb       218.10 to 220.50    162.33 to 164.73       top
out      221.10 to 223.50    162.33 to 164.73       top
aout     224.10 to 226.50    162.33 to 164.73       top
=======  ==================  =====================  =======

out and fb stand side by side, 0.6 um apart, for the macro's short strap.

Wires use metal1 to metal4. Metal5 and TopMetal1 are used only by the six
MIM capacitors, whose plates lie between those two layers (their plates and
the stacks that bring each plate down to metal4): within x 0.8 to 170.0 um,
in the bands y 17.3 to 39.0 um (Cs2, Cs1, Cf) and y 102.8 to 161.7 um (XCB,
XClp, XCC). The rest of the block, the whole trunk and port strip right of
x 170 um included, carries no Metal5 or TopMetal1.

3 Sign-off
----------

``signoff run signoff/shaper.toml -j 2`` ends ``SIGNOFF PASS`` (commit
bdacebe, 39 s wall): DRC clean, LVS matched (31 devices, 17 nets after
merging), pex, and the own row shaper_gain at the four corners. That row
is the 20 fC peak at aout of the shaper alone, driven through a copy of the
core's pz network (``benches/blocks/shaper_gain.sp``) on the lean
extraction: 14.23 mV/fC at tt, 13.05 at ss_hot, 12.96 at ss_cold and 15.58
at ff_cold, against bounds of 12.3 to 16.4. The bare schematic gives 13.85
mV/fC at tt (``signoff sim ... --schematic``). Both planted resistor faults
are redrawn by ``make lean`` and leave the bounds (7.8 and 4.6 mV/fC at
ff_cold).

4 Extracted netlist
-------------------

``make lean`` writes ``build/lean/shaper.spice``: 151 MOS fingers merged
into 10 instances with m, 14 dummies dropped (12 MOS fingers and 2 resistor
segments), 24 resistor segments and capacitors, and 126 of 234 wiring
capacitors kept, 1266.0 of 1269.1 fF (99.76 %). The largest are inp to tail
(136 fF) and inn to tail (129 fF), mostly the pair's own gate wiring over its
n-well, then tail to xd (80 fF) and xd to vss (73 fF).

On the channel's pulse and stability benches at tt (``signoff sim
signoff/channel.toml pulse|stability --corner tt --samples 0 -j 1``,
drawn core and drawn shaper from their lean extractions, sources of commit
3060b40; the schematic column with ``-D shaper_layout= -D shaper_extracted=
-D shaper_schematic=cells/shaper.spice``, same sources):

================  =================  ======================================
Figure            Drawn shaper       Shaper schematic with estimated loads
================  =================  ======================================
peaking_ns        101.16             100.23
gain (mV/fC)      11.34              10.94
undershoot (%)    0.0168             0.0181
shaper_pm_deg     72.7               76.1
================  =================  ======================================

The drawn shaper's gain is 3.7 % above its schematic's. Removing every
wiring capacitor from the lean netlist raises the shaper's own gain further
(14.23 to 15.30 mV/fC at tt), so the rise is not from wiring; the cause is
not yet found. The loop loses 3.4 degrees and its crossover falls from
10.3 to 9.9 MHz.

Discriminator layout
====================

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

The block measures 101.6 um by 76.54 um (97.45 um before the tail source grew
to 150 um), its lower left corner at 0 0. Three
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
drawn, 75 uA tail (present)       23.2    27.3    23.8     19.9
drawn, 60 uA tail                 27.0    32.2    27.5     23.0
schematic with estimated wires    24.7    29.4    25.4     21.1
bare schematic                    21.9    25.6    22.3     19.1
first drawing, lean extraction    48.4    59.6    49.4     39.5
================================  ======  ======  =======  =======

The tail source MP1 was raised from 60 to 75 uA after ``make crossings``
found the drawn channel losing the near-threshold pulse at ss_bcs_hot
(failure note 5 of the discriminator layout); the present row is from
``signoff sim signoff/discriminator.toml trip_delay`` on the sources of
commit 7839b4d, the other lines from the 60 uA tail.

The schematic with estimated wires is the netlist that the channel's
sign-off used before the discriminator was drawn; its row was run by hand
with the same deck and models. The channel's function bench on the drawn
discriminator and the lean drawn core (``signoff sim signoff/channel.toml
function --corner tt --samples 0``, and the same at ff_cold, commit
800f79a) gives no wrong decision and one dout pulse for the near-threshold
charge at both corners, in all three settings, with overload recovery at
0.13 % (tt) and 0.13 % (ff_cold), with the 60 uA tail. The channel's whole
sign-off on the present block is in the README.

Channel macro
=============

The channel is one hard macro, drawn by ``layout/channel.tcl`` from the three
blocks' GDS as they were signed off (``make macro`` writes
``build/layout/channel.gds`` and ``channel.lef``). The script reads each
block's outline and pin places from its GDS, stacks the blocks in one
column with the core at the bottom, and draws the nets between them as
straight straps. Metal5 runs up and down over the blocks' wiring, Metal4
runs across in the gaps between the blocks, and the supplies are TopMetal1
straps across the whole width. The blocks keep Metal5 and TopMetal1 free
right of x = 170 um, where their pins lie, so no strap crosses another
block's metal of the same layer.

.. image:: plots/channel_layout.png
   :width: 30%

1 Floorplan
-----------

The macro measures 247.0 um by 976.8 um (241 300 um2). Its width is the
core's and the pitch of a multi-channel array; copies abut on their left
and right edges, where the supply straps end. The blocks stand as follows,
from the bottom.

================  ================  ===============================================
Block             y (um)            Gap above it
================  ================  ===============================================
core              0 to 669.6        24 um: fb join, pz and vref on Metal4; vdd and
                                    vss straps
shaper            693.6 to 858.3    12 um: the shaper's out and fb joined, aout to
                                    the discriminator
discriminator     870.3 to 946.8    30 um: vss (for sub), vddd and vssd straps,
                                    then the pins at the top edge
================  ================  ===============================================

The shaper and the discriminator stand at the left edge; the bias and
reference straps rise at the right, over the shaper's trunks and beside the
discriminator. in is at the core's end of the column, on the left edge
beside the input device; aout, dout, vth, ihyst, vref and the bias pins are
at the other end, so that dout's edges and the discriminator lie about
900 um from in.

2 Pins
------

Every pin is labelled in the macro's top cell on the strap that carries it,
and the LEF abstract (Magic's ``lef write -hide``) gives each pin its
geometry and covers everything else as obstruction.

=========  =========  ============================  ==========================
Pin        Layer      x (um)                        y (um)
=========  =========  ============================  ==========================
in         Metal3     0 to 6.9                      18.3 to 20.5, left edge
aout       Metal5     225.0 to 225.6                top edge, 976.8
dout       Metal5     65.0 to 65.6                  top edge
vref       Metal5     217.1 to 217.7                top edge
vth        Metal5     8.5 to 9.1                    top edge
ihyst      Metal5     1.5 to 2.1                    top edge
ib_csa     Metal5     207.3 to 207.9                top edge
ib_conv    Metal5     210.8 to 211.4                top edge
ib_shp     Metal5     199.2 to 199.8                top edge
ib_disc    Metal5     4.5 to 5.1                    top edge
vdd        TopMetal1  0 to 247.0                    679.1 to 684.1
vss        TopMetal1  0 to 247.0                    686.1 to 691.1 and
                                                    949.3 to 954.3
vddd       TopMetal1  0 to 247.0                    956.3 to 961.3
vssd       TopMetal1  0 to 247.0                    963.3 to 968.3
=========  =========  ============================  ==========================

vss and vssd are two pins and two nets. Only vss taps the substrate: the
discriminator's NMOS bodies reach it through sub and the upper vss strap,
so dout's edge currents return through vssd's own supply and not through
the detector's reference (the plan, section 11 item 4).

3 Straps against their estimates
--------------------------------

The channel's schematic carries an estimated load on each net between the
blocks, to vss, which every channel bench simulates with the blocks' own
extractions. ``tools/straps.py build/lean cells/channel.spice`` sets each
against the macro's extraction: the capacitance from the net to every other
net in the macro's lean netlist, less the same in the blocks' own lean
netlists (``make lean``, sources of commit 1d93044).

==========  =========  ==========  =========  ============  ============
Net         Macro fF   Blocks fF   Straps fF  First guess   Now in the
                                              fF            schematic fF
==========  =========  ==========  =========  ============  ============
pz          298.7      260.9       37.8       45            40
aout        80.6       58.8        21.8       30            25
shaper_out  158.1      151.2       6.9        10            10
vref        105.2      49.9        55.3       80            60
csa_out     250.0      179.6       70.4       none          75
==========  =========  ==========  =========  ============  ============

The first guesses, about 0.1 fF per um of Metal5 before the macro was
drawn, bounded every strap but the core's fb to csa_out join, which runs
two lanes from the core's pins up to the gap above it and was not
estimated. The schematic now carries the extracted figures rounded up. The
macro's function row sees the straps themselves, with the coupling between
them that the estimates to vss leave out.

4 Sign-off
----------

signoff/macro.toml lists the channel alone, with the macro's layout, the
bare channel schematic with its leaves (the estimated strap loads left
out), the lean extraction of the whole macro and the LEF abstract. In
the ``.ci/run`` of a fresh clone of commit 222f3c6 it ended ``SIGNOFF PASS``: DRC clean, LVS matched, pex, the LEF true
of its layout, and function_threshold_min (the function sequence at ihyst
1 uA and vth = vref + 15 mV, 2 mV under the least threshold allowed there)
with no wrong decision at the four corners on the whole extraction. The
macro's lean netlist holds 94 MOS instances merged from 876 drawn fingers
and 10.16 pF of wiring in 897 capacitors.

That run placed the discriminator 0.18 um left of the macro's edge, which put
its thick gate oxide 0.15 um outside the outline; the script now keeps a
block drawn from x = 0 at 0 (commit 1d93044), and ``signoff run
signoff/macro.toml`` on that commit ended ``SIGNOFF PASS`` again with the
same checks and no wrong decision at the four corners.
