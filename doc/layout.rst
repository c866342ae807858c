Core layout
===========

The core (charge amplifier, current conveyor and pole-zero network) is drawn
by one Magic Tcl script, ``layout/core.tcl``, from the kit's own device
generators. The script reads the devices, their sizes and their nets from the
bare leaf netlists (``make bare``), so a resized or rewired device follows the
netlist; a new device needs a place in the script's row table. ``make layout``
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

============  ===========================================================
Row           Contents
============  ===========================================================
input_a       input device units XM1a to XM1d, a dummy at each end
input_b       XM1e to XM1h, mirrored, a dummy at each end
sink_a, _b    folding sink XMsink in five units, cascode XMcn in two
csa_p, csa_n  cascode load, clamp, bias mirrors, output follower and bias
              chain, conveyor bias
resistors     every rppd and rhigh of both cells, and Rp
out_n         XMbal and the ten units of XMbpz, dummies at the ends
out_p         XMo1 and the ten units of XMo2, dummies at the ends
conv_p1 to _n conveyor follower, mirrors, restore path and recovery sink
caps_a        bias filter capacitors XCvcn and XCf1, Cp
caps_b        bias filter capacitor XCf2, the Cz and Cf array, Cc
============  ===========================================================

The core measures 227.4 um by 571.8 um (130 050 um2, the ``core.area_um2``
figure of ``signoff run signoff/core.toml --only drc,lvs``). The bias filter
capacitors take a third of it.

2 Matched groups
----------------

The matching scheme of each group is given in the table below.

================  ==========================================================
Group             Scheme
================  ==========================================================
input device      eight units of 40 fingers (10 um by 0.45 um) in two rows
                  of four, the upper row mirrored so that both rows' gates
                  face one 2 um metal3 strap between them, which carries
                  nothing else and ends at the ``in`` pin; the guard rings
                  of abutting units merge into one ring around each row, and
                  a four-finger dummy closes each row's ends
Cz and Cf         35 units of 8.12 um in five rows of seven: Cf in the
                  centre, the ten Cz units around it in a cross, and the
                  outer ring and inner corners dummy units with both plates
                  on vss, so that Cz and Cf share one centroid; top plates
                  (fb) joined on TopMetal1, Cz bottom plates (pz) on metal5
out1 and out2     one row of 2 um by 6 um PMOS units: five XMo2 units, XMo1,
                  five XMo2 units, with a dummy at each end
balancing sinks   the same pattern for XMbal and XMbpz in 2 um by 10 um NMOS
                  units, in the row below
Rp and XR         series rppd segments (two of 60.9 um and eight of 49.2 um)
                  with a dummy segment on vss at each end
================  ==========================================================

Parallel fingers merge in LVS, so the large devices are drawn with wider
fingers than the netlist's where that shortens them (XMsink, XMs and a few
more, listed in the script's ``split`` table). Total width and length agree
with the netlist.

3 Sign-off
----------

``signoff run signoff/core.toml --only drc,lvs`` passes: no error in the
kit's KLayout decks (12 s) and an LVS match (6 s). ``make layout`` takes
about 2 s and ``signoff extract signoff/core.toml core`` about 5 s. The
planted fault ``tests/faults/cz_unit_as_dummy.patch`` is caught by LVS
(``signoff run signoff/core.toml --only faults``).

4 Extracted capacitance
-----------------------

The table compares the wiring capacitance of the extracted core with the
estimated wire loads that the schematic carries (``cells/wires``). Each
extracted figure is the sum of every capacitor on the net in
``build/extracted/core.spice`` from ``signoff extract signoff/core.toml
core``; the estimate sums the charge amplifier's and the conveyor's entries
for the net.

=====================  ==========  =========
Net                    Extracted   Estimated
=====================  ==========  =========
in                     676 fF      70 fF
csa_out and fb joined  270 fF      30 fF
pz                     402 fF      10 fF
=====================  ==========  =========

At in, 364 fF couple to vdd and 90 fF to the folding node, mostly inside the
input device's own finger wiring; this adds about 3 % to the 26 pF that the
input sees. At pz, 141 fF go to vss through the Cz plates and Cp and 44 fF to
the conveyor's mirror gate along the out2 row.

The noise bench at tt gives an ENC of 693 e- with the extracted core, a
.noise estimate, against the 900 e- limit. The run used the bench with its two
device-named current prints replaced by the voltages of the labelled restore
and recovery gate nets (3.297 V and 3.4 mV, both switches off), because the
extracted core has no devices by those names.
