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
