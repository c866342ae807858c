.. ---------------------------------------------------------------------------
.. failures.rst    design failures met, with cause and fix
.. ---------------------------------------------------------------------------

Design failures
===============

Each note gives what failed, its cause and the fix. Figures are from ngspice
runs of the schematic (block benches in ``benches/blocks`` unless a channel
bench is named).

Charge amplifier and conveyor
-----------------------------

1. At power-up the folding node was pinned at vdd; the restore path then
   overshot ``in`` by 0.13 V and the amplifier stuck low. The folding node
   (about 5 pF) has to slew 2.5 V on a small current difference. A PMOS clamp
   at the folding node (gate at vss) and a 1 uA recovery sink in the conveyor
   fixed it.

2. The restore path stayed on about 0.8 us too long. Its comparator watched
   the conveyor's inner node, which lags because the shunt gate slews on
   0.25 uA into about 5 pF. The comparator now compares ``sense`` itself with
   a replica trip level.

3. The restore switch never turned on at ss. An NMOS comparator pair working
   on a 2.5 V signal could not pull its output below 1.5 V, so the inverter
   after it never switched. A PMOS pair on ``sense`` and an NMOS gain stage
   with a 0.1 uA load replaced it.

4. The trip level was 0.5 V off. A replica PMOS was drawn with drain and
   source swapped and its well on the low node, which forward-biased the well.
   Its source and well are now on the upper node.

5. There was no start-up at ss_cold. The baseline of csa_out sat at 1.07 V
   (the sensing follower's Vgs with body effect), which put the restore trip
   above the top of csa_out (1.93 V). A PMOS level shift in its own well now
   cancels the follower's Vgs, and the baseline is 0.52 to 0.68 V.

6. The open-loop gain was 66 dB. The folding sink was in triode (folding node
   at 0.70 V, 0.18 V across the sink). The folding node was raised to 0.85 V,
   the sink lengthened to 2 um and the cascode to 1.5 um.

7. Every step carried a 35 % slow tail of about 225 ns. The cascode gate
   (90 kohm source, 2.5 pF of gate) followed the folding node. The cascode
   gate is now fed with 40 uA through 21 kohm and holds 8 pF of cap_cmim.
   The first whole-channel noise run (1685 e- at tt) showed the same node:
   the cascode gate's feed gave 1440 e- before this fix and 233 e- after it.

8. Start-up took 107 us. The 10 pF gate of the 2 um sink stretched its bias
   filter to 18 us. The filter resistors became 0.4 and 0.8 Mohm; both poles
   stay at or below 41 kHz at the bcs corner.

9. A block bench's ``.op`` of the closed loop found a false state, with the
   restore path on and ``in`` near 1.2 V, because ``in`` has no DC path but the
   loop. The block loop and noise benches hold ``in`` with a DC servo; the
   channel benches give every supply and bias source an explicit DC value, so
   that source stepping finds the operating point (note 1 of the benches).

10. On the first whole-channel runs a 1 pC charge gave two or three dout
    pulses. The restore path stayed on about 0.8 us after csa_out had left its
    trip level, because the gain stage that switches it off pulled its output
    up with 0.1 uA; ``in`` overshot by 50 mV and csa_out clipped low, and the
    recovery sink's unmirrored current then showed at aout as a second pulse.
    The pull-up is now 1 uA (off within about 0.2 us), and the restore path and
    the recovery sink each have a copy M times larger into pz, so that their
    currents cancel at aout like out1's.

11. On the first whole-channel runs the gain at aout was 8.3 mV/fC, so the
    4 fC charge of the function bench stayed under the 35 mV threshold and
    was missed. The slow tail of note 7 cost the gain; after its fix the gain
    is 9.7 to 10.9 mV/fC, and the threshold for 3 fC was set to vref + 31 mV
    from the typical gain.

12. The feed of the cascode gate gave 233 e- of the 666 e- at tt (noise
    bench). Its filter pole sat near 0.9 MHz, inside the shaper's band, where
    the gate's noise is the feed's noise current over the gate capacitance.
    Two more 8 pF units of cap_cmim (24 pF in all, the kit's single cmim
    stops at 8 pF) brought the feed to 94 e- and the total to 624 e-. The
    gate follows the fold node less, so the gain rose from 10.29 to
    10.55 mV/fC and no slow tail came back (pulse bench at tt: 114.0 ns,
    undershoot 0.0003 %).

13. After every start-up aout rang at about 2.4 MHz with swings of up to
    250 mV for 10 to 15 us (ss_cold worst). The restore path released
    in at about 21 us, while the bias filters of the sink and the load still
    had about 20 us to settle, so the balance point of in kept falling and
    only the recovery sink could pull in down. Its comparator and its 1 uA
    sink then ran as a relay loop through the charge amplifier: the recovery
    gate toggled once in every period of the ringing, and a run with the sink
    disabled showed no ringing at all (in stayed high and csa_out on the
    floor). A faster gate pull-up made the swings about 30 % smaller; a sink
    of 0.1 or 0.2 uA stopped the ringing but lost the 5 fC probe after 1 pC
    (recovery 65 % and 47 % at ss_hot); a sink copied linearly from the
    comparator's diode conducted at the baseline and swung csa_out between
    both trips. The restore limit went from 4 to 1 uA instead, so that in
    climbs for about 40 us and is released once the biases have settled,
    and the 2.4 MHz ringing is gone (startup bench at tt and ss_cold).

14. Two or three single recovery pulses then remained after the release
    (aout dips of 140, 60 and 14 mV at tt, up to 390 mV at ff_cold), counted
    as 5 to 7 swings of more than 50 mV against the own row's 1. While in
    climbs, the fold node falls from near vdd to 0.87 V, and the sink's
    gate-drain capacitance drags vbn down by about 80 mV; vbn recovered
    through its 27 kHz filter after the release, the balance of in moved
    with it, and csa_out sat on the recovery trip meanwhile. The sink gate's
    filter now holds 15 pF of cap_cmim with 0.18 Mohm of rhigh (36 kHz with
    the gate), which shrinks the kick and its recovery.

15. The restore trip was set by bench currents through rppd, as was the
    baseline, so their distance scaled with the sheet resistance: 0.83 V at
    ff_cold, 0.97 V at ss_cold with only 0.37 V to the ceiling. The trip is
    now taken 0.3 V under a replica of the output follower (a 4/0.45 um NMOS
    at the follower's 0.25 uA/um, gate at vdd), so it follows the ceiling
    with the supply and the NMOS threshold (block bench core_trip.sp).

16. Pile-up at 1 MHz. 1 us after the peak of 20 fC, aout still stood 0.69 %
    of its peak above the baseline at tt (0.62 to 0.75 % over the corners),
    falling with about 0.6 us, so 16 fC at 1 MHz lifts the level before the
    40th pulse by 0.78 to 1.26 % of the first peak (pile-up bench). The 2 us
    pole is not the cause: 13 fF added from fb to pz (Cz/Cf from the
    extracted 9.87 to 10.0) moved that figure only to 0.632 %, and 100 fF
    brought it to 0.252 % but left aout 0.23 % under its baseline 3 us after
    the peak. out2 stays 10.04 times out1 from 0.5 us after the charge, so
    the conveyor's lag (0.54 us) is copied into pz as it should be. The input
    is where the charge waits: 0.1 us after 20 fC, in stands 42 uV under its
    baseline (about 1 fC on its 23 pF) and returns with 0.68 us. The time
    constant belongs to the charge amplifier's cascode gate filter vcn (Mcnb
    and Rcn with three Cvcn): with one Cvcn of three the figure fell to
    0.272 % (0.052 % 1.5 us after the peak), with six it rose to 0.738 %
    (0.456 %); doubling the filter capacitors of vbn or vbp moved it to
    0.593 and 0.633 %. How the signal reaches vcn inside the amplifier was
    not probed. Each run was
    the pulse bench's deck at tt (``signoff sim signoff/channel.toml pulse``,
    commit 9887792, lean drawn core) with the one element changed in the
    core's netlist. No fix is made now: the core is drawn and its layout
    signed off, and a smaller Cvcn or a stiffer vcn raises the cascode
    gate's noise (49 e- of the ENC at tt), whose cost was not run. The
    pile-up bench gives the figure to the datasheet.

Benches
-------

1. The noise bench's operating point failed while the same deck's transient
   found one. The supplies and bias currents were PWL sources with no DC
   value, which the DC analysis does not take from the waveform. Every board
   source now has an explicit DC value as well as its ramp.

2. The integrated noise totals that ngspice prints with the kit's OSDI models
   did not match the integral of their own spectra (by a factor of 25 to
   10000). The noise bench integrates the spectra itself: the total for the
   ENC and each device's own spectrum for its part.

3. A deck with ``.tran`` and a control section that called ``run`` simulated
   twice in batch mode, and the second pass broke a ``.meas`` with a
   parameter. Every deck now runs its analyses from the control section only.

4. The operating point failed at ff_cold in every channel bench, and ngspice's
   fallback ended in a false state (80 mW, aout at the rail). The charge
   amplifier's input has no DC path but its loop. A 100 Gohm shunt on every
   node (``rshunt``) lets source stepping converge, and the fallback transient
   now runs 200 us, long enough for the restore path to bring the channel up.

5. The stability bench ran four AC analyses, each of which solves the
   operating point again, and at ss_cold a later solve ended in the false
   state with the restore path on, which gave a loop gain below one at 10 Hz.
   The bench now holds two copies of each loop (voltage and current
   injection), solved once by a 200 us transient from power-up.

6. With those copies on one board, the 1 A test current of one copy returned
   through the shared 1 ohm ground and moved the other copies, so the loop
   gains came out near one at every frequency. Each copy now has a board of
   its own.

7. A stability sweep from 1 kHz started where the charge amplifier loop's
   phase is already near -90 deg (the detector capacitance dominates the
   input there), and the sign check took it for positive feedback at
   ff_cold. The sweep starts at 10 Hz, and the check allows an integrator's
   -90 deg and rejects only a phase beyond 135 deg.

8. Every threshold_offset sample failed in the first sign-off run of the
   revised benches: the offset bench printed the restore and recovery gate
   voltages, but its .save line kept only the nodes that it writes, so
   ngspice had no such vectors. The gates are now printed by the gates bench
   on the extracted core.

9. With the core's layout key in the channel's configuration every channel
   bench simulated the extracted core, 776 devices against about 130, and a
   run took 5 to 10 minutes; after 28 minutes of a whole sign-off run on
   8 cores only 11 of about 100 runs had finished (noise, pulse and
   linearity at the corners), which put the run past 100 minutes. The
   channel's rows went back to the core's schematic, and signoff/core.toml
   holds the ENC, pulse, function and switch-gate rows on the extracted
   core. The figures of the interrupted run are in the README.

10. The first lean netlist of the drawn core merged each device's fingers
    into one instance with w summed and ng the finger count. On it the
    noise bench gave 752.6 e- at tt against 529.4 e- on the finger-by-finger
    extraction, with the input device alone at 647 e-; peaking time and
    gain agreed. A deck with the input device alone, biased at 5.3 mA,
    gave 1.56 nV/rtHz of input noise at 10 MHz with one instance of ng=320,
    1.17 with eight of ng=40 (the schematic's units) and 1.10 with 320
    fingers or one instance with m=320, which were equal to every digit.
    The kit's PSP noise does not scale with ng as with parallel fingers.
    The lean netlist now merges with m (the kit passes it to PSP as its
    multiplier) and keeps each finger's width, and gives 529.7 e-.

11. A 20 ns step limit over the whole pulse deck moved the peaking time by
    1.6 ns and the gain by 0.7 % at tt, a 5 ns limit by 0.5 ns and 0.3 %
    (runs on the first lean netlist), because the integration of the shaped
    pulse itself, not only the reading of its peak, lost accuracy: the
    waveforms differed by about 1 mV near the peak. Breakpoints every 2 ns for 400 ns from each charge, with
    steps up to 100 ns elsewhere, keep every figure within its tolerance
    of the 1 ns deck at the four corners (doc/extracted.rst) for a tenth of
    the CPU time.

12. With the lean netlist built by ``make lean``, the layout fault (a Cz
    unit drawn as a dummy) first ran ``make lean`` as its build: signoff's
    extraction inside it refused the faulty layout ("does not match the
    schematic"), the build failed, and signoff counted that as no catch.
    The fault now runs ``make lean`` as its command and expects that
    message, so the faulty layout is refused where the benches' netlist is
    made.

Shaper op-amp and Sallen-Key network
------------------------------------

1. The op-amp's open-loop gain read 50 dB. The bench load returned to vref,
   whose 100 ohm source fed the output current back into the + input. The
   bench load now returns to the ideal source.

2. The planned network values gave 10.5 mV/fC and 109 ns. The rppd body
   capacitance took about 5 % of the gain and the op-amp's finite bandwidth
   added delay. The resistors were narrowed to 0.5 um (a quarter of the body
   capacitance), Cs1 and Cs2 were made 15 % smaller, and the gain was set to
   3.08.

3. A gain of 3.25 gave 3 % undershoot. Cs1's positive feedback raises Q
   quickly with the gain. The gain was held at 3.08 and Cs1 and Cs2 were
   retuned instead.

4. The peaking time reached 134.6 ns at ss_hot. The slow resistor and
   capacitor corners each add about 10 %. Scaling Cs1 and Cs2 down moved tt
   to 100 ns and ss_hot to 123 ns.

5. The first op-amp's input offset sigma was 1.85 mV. Its 10 um2 mirror was
   referred to the input through a ratio of 0.55. A 300 uA tail, a 60 um2
   mirror and a 240 um2 input pair brought it to 1.12 mV.

6. An input pair at L = 0.5 um made the offset worse (1.6 mV). The kit's
   length mismatch is a fixed 3 nm per device, 0.6 % of 0.5 um. The pair
   moved to L = 1 um.

7. A mirror at L = 3 um, or a 0.08 pF feedback-zero capacitor across Rf1, put
   the mirror pole below three times the loop crossover or the unity-gain
   frequency below 150 MHz at ss_hot. Both were rejected.

8. The input offset sigma stayed near 1.1 mV when the input pair alone was
   lengthened to 2 um at the same width. The shorter fixed 3 nm length term
   was offset by a lower gm of the pair, which raised the mirror's share. The
   pair became 480/2 um (960 um2) and the mirror 24/3 um (W/L 8, lower gm
   against the pair's), with the second stage at the mirror's current
   density: 0.68 mV over 60 samples of the op-amp offset block bench.

9. With the larger pair, a feedback-zero capacitor of 0.24 to 0.48 pF across Rf1 (to
   restore the loop crossover that the pair's gate capacitance lowers) gave
   0.9 to 2.3 % undershoot and 133 to 141 ns in the shaper pulse block bench,
   because it cuts the stage gain inside the signal band. The capacitor
   stayed at 0.12 pF and the loop crosses over near 10 MHz with about 75 deg.

10. The first channel noise run with the aout low-pass gave 737 e- at tt
    instead of less. The op-amp's bias diode and its mirror (MB1 to MB3) gave
    about 229 e- each: the loop gain in the signal band had fallen with the
    crossover, and the gates of the tail and of the output load M7 followed
    the diode's noise. A 0.4 Mohm rhigh and 5 pF filter on those gates
    (67 kHz) brought the three to about 4 e- each and the total to 635 e-.

11. With that filter capacitor returned to vdd, the stability bench's
    transient operating point stopped with "timestep too small" at ss_cold
    and ff_cold (and passed at tt and ss_hot), after a change of Cs1, Cs2 and
    Rf1 of a few percent. Returned to vss, it solves at all four corners.

12. Smaller Cs1 and Cs2 alone did not centre the peaking time: in the shaper
    pulse block bench it levelled off near 95 ns, because the real pole of
    the pz node (Rp, Cz + Cp, loaded by Rs1) dominates. Rs1 and Rs2 went from
    47 to 30.6 kohm, which speeds that pole, and Cs1 and Cs2 were resized
    with them.

Discriminator
-------------

1. The first hysteresis switch gave 50 output edges on a slow ramp at
   ihyst 1 uA. It steered the copy current between n1 and vdd, and the
   steering node idled at 2.3 V, so it dumped its charge into n1 (a 33 mV kick
   the wrong way) when the switch closed. The copy's drain now stays on n1 and
   the switch (MN7) sits in its source, with MN9 matching it in the diode's
   source.

2. A gate-switched copy gave four edges at ihyst 5 uA. Its pass and pull-down
   switches were both on during the transition and pulled the ihyst diode to
   ground, so the hysteresis arrived about 15 ns late. The source switch of
   note 1 removed it.

3. The delay with 10 mV overdrive was 27 ns at tt and 31.5 ns at ss_hot. The
   first stage's output swings about 0.8 V on 2 uA and carried 16 um2 of gate.
   The second-stage device became 2/0.5 um at the same current density as the
   load, and the tail went from 40 to 60 uA.

4. The input offset sigma was 1.75 mV with a 12/2 um load. The load's
   threshold mismatch and the fixed 3 nm length mismatch dominated. A 24/4 um
   load brought it to 1.37 mV, at the cost of a slower first stage.

5. The trip point seemed to depend on ihyst by 0.7 mV. It was read at the aout
   pin, which carries coupling kicks at the dout edges. Trip points are now
   read at the ideal sources behind the 1 kohm resistors.

6. A ramp of 10 mV/us lagged the trip by 1.4 mV, because the first stage's pole
   is near 90 ns. The trip bench ramps at 3.5 mV/us (about 0.2 mV of lag).

7. On the 3.5 mV/us ramp of the hysteresis bench the discriminator chattered
   at ihyst 0.5 uA and below (4 dout edges at ff_cold, 18 to 24 at 0 uA). The
   release level lies within the kick that the dout edge couples back into
   the first stage. The pin table now bounds ihyst from below at 1 uA, where
   every corner and crossing gives two edges; no hysteresis is built in, so
   the least-threshold rule is unchanged.

8. At ff transistors with wcs passives, 3.6 V and -20 C, ihyst 5 uA gave four
   edges at the release: dout fell, rose for 25 ns and fell again. Turning off
   the 2 um source switch MN7 pulled its source down through its gate
   capacitance, so MN6 for a moment sank more current from n1 and the first stage
   swung back over the trip. MN7 (and MN9, which matches its drop) went to
   1 um; the hysteresis moved by under 0.1 mV and every corner and crossing
   gives two edges (hysteresis bench of the crossings).

Core layout
-----------

Figures are from ``make layout`` and from ``signoff extract`` and
``signoff run signoff/core.toml --only drc,lvs`` on the drawn core.

1. LVS found every pin on the substrate's net. The script loaded the
   ``core.mag`` of the previous run and drew over it, so straps of the old
   placement shorted the new one. The script now deletes ``core.mag`` before
   it loads the cell.

2. In rows of abutting devices (the input device, the out1 and out2 rows) the
   straps of neighbouring units touched at their ends while they carried
   different nets at the same level. Abutting units now share one order of
   strap levels, so straps that touch always carry the same net.

3. The MOS generator labels some shared drain and source columns only once,
   so the last column of an even finger count was left unrouted and LVS saw
   split devices. The columns are now placed from the first label and the
   pitch, drain and source alternating from the left.

4. Magic wrote the rppd and rhigh bodies without GatPoly, so an EXTBlock grown
   from GatPoly alone covered only the contact heads and the resistors were
   not extracted. ``layout/fix_gds.py`` grows EXTBlock (and nSD on rhigh) from
   GatPoly and PolyRes together.

5. The first Cz array put the fb exit on a TopMetal1 pad 0.3 um from the unit
   plates, short of the 1.64 um spacing, and its metal5 pad touched Cf's
   bottom plate. The array rows are now 12.5 um apart, and the fb exit sits
   on the TopMetal1 bridge above Cf.

6. The kit's deck found 458 pSD.i1 and 210 pSD.j1 errors and 772 M2.b errors
   inside the generated transistors. With the bottom gate contact left out,
   the generator puts the guard ring's pSD 0.22 um from the gate ends (0.4 um
   needed for 3.3 V devices), and its metal2 gate bar comes 0.105 um from the
   drain and source columns. Both spacings are widened through the
   generator's parameters (diff_gate_space 0.3, gate_to_polycont 0.35).

7. A dummy's gate tie, 0.2 um of metal2 centred on its first column, met the
   gate bar 0.1 um off its end and left M2.a and M2.b notches. The tie is now
   flush with the bar's end and top.

8. The extracted wiring was far above the estimates of ``cells/wires``: 676 fF
   at in against 70 fF, 402 fF at pz against 10 fF, 270 fF at csa_out and fb
   joined against 30 fF. Most of in's share lies inside the input device's
   own finger wiring. Long parallel spines and tracks gave the rest. in, fb,
   csa_out and pz now keep 1 um gaps in every strap and channel, are spread
   apart in each stack, and run on the outer spines between narrow vss
   spines (628 fF, 175 fF and 246 fF), and Cf's exit leaves the array away
   from fb's, which brought the wiring between fb and in from 8.6 fF to
   2.5 fF. That wiring adds to Cf and moves Cz/Cf.

9. The noise bench's 20 fC peak at aout fell from 10.3 mV/fC (schematic) to
   7.9 mV/fC on the extracted core. Runs of the same netlist with parts of
   its wiring removed found the cause at the charge amplifier's
   high-impedance node hz: Cc stood at the far end of the core, and hz
   carried 340 fF of wiring beside Cc's 0.3 pF, which slowed the amplifier.
   Cc now sits in the cascode load's row and hz is routed as a quiet net
   (151 fF); before the merge of the repaired netlists this gave 9.2 mV/fC
   and 624 e- at tt.

10. On the first channel runs with the extracted core the aout baseline sat
    15.8 mV above vref at tt (800.6 mV on the schematic), enough to hold
    dout high at the least threshold of the pin table. The conveyor's out1
    carried 13.6 nA against 5.2 nA in the balancing sink, and out2's copy of
    the difference flowed into Rp. The missing 8.3 nA left in through
    ngspice's 100 Gohm rshunt, which sits on every inner node of every
    device: the extraction gives the input device as 320 fingers, each with
    an inner gate node at in, so 320 shunts drew 26 pA each. The shunt is
    now 1e14 ohm in both configurations (baseline 800.2 mV at tt, pulse
    bench on the extracted core).

11. The extracted core's gain at aout is 9.8 to 9.9 mV/fC at tt against
    11.3 mV/fC on the schematic, mostly from the 243 fF that the Cz plates
    and wiring add at pz (Cz/(Cz + Cp) falls by about 12 %). No row holds
    the gain, so the benches' threshold moved from 34 to 30 mV for 3 fC
    instead of the network being resized; Cp could give up that capacitance
    in a later revision. Note 22 does that.

12. On the extracted core (signoff/core.toml, function bench) a 1 pC charge
    gave two dout pulses at tt and at ff_cold, one at ss_hot and ss_cold,
    while the core's schematic gave one at every corner. A run of the 1 pC
    alone with the gate nets saved (extracted core, tt) found the cause in the
    restore comparator. When the charge amplifier leaves its ceiling, csa_out
    falls at about 15 V/us (the 1 uA restore on Cf) and passes the trip 1.4 V
    above its baseline; the restore must stop within about 0.1 us. On the
    drawn core the comparator's mirror nodes carry about 100 fF of wiring each
    (3 fF estimated) and its 1 uA tail moved them slowly, and the 1 uA load on
    restore_gate (56 fF) took another 0.2 us to lift it past the switches'
    threshold. The restore ran 0.3 us past the trip, drove csa_out to 0.06 V,
    the recovery comparator then pulled it 0.7 V above its baseline, and
    aout's return passed vth by 0.6 mV: the second pulse. The comparator's
    tail and the gate load are now about 4 uA each (l 1 um in place of 4 um),
    which stops the restore within 0.1 us; csa_out falls to 0.31 V, the
    recovery path stays off and one pulse is left at every corner (extracted
    core, function bench, each corner run alone). A 4 uA tail alone (gate
    load at 1 uA) left csa_out at 0.12 V and a return 2 mV under vth.

13. The function bench then missed its near-threshold charge at ss_cold on the
    extracted core: the charge was sized for a fixed gain of 9.9 mV/fC, so at
    9.3 mV/fC its peak passed vth by only 1.0 mV, and no pulse came. Sized
    from the gain of the run's own 20 fC pulse, the peak still passed vth by
    only 2.2 mV (at ss_bcs_hot, ihyst 5 uA, with no pulse there): the gain at
    3 to 5 fC is about 2 % under that at 20 fC. The bench now holds aout's
    level and the top of its own 5 fC pulse with ideal track-and-holds and
    sizes the charge from them and from aout's level just before it; its
    peak passes vth by 2.9 to 3.4 mV (schematic core, ss_hot and ss_bcs_hot,
    each row's threshold and ihyst), with one pulse in each.

14. The function bench took 20 to 26 minutes a corner on the extracted core.
    A later CI run of signoff/core.toml ended SIGNOFF FAIL although its
    function row stood on the pending list; the part of that run's log on
    record does not name the failed item. The ss_cold run, 26 minutes on
    this machine, stood close to signoff's 30-minute limit for one run, and a
    time-out there would fail the near-threshold row too: the likely cause,
    not confirmed. The bench's 1 ns step limit set 100,000 steps; a limit of
    5 ns, with the events setting their own steps, gave the same dout edges
    and peaks within 2 mV (1 pC alone, extracted core, tt) and takes 4.5 to 6
    minutes. The rate and startup benches, which read baselines and settling
    to 1 us, have the same limit now.

15. In ``make extracted`` (the channel's benches on the extracted core, the
    record doc/extracted.rst) start-up gave 3 aout swings over 50 mV after
    the restore's release at tt, ss_cold and ff_cold, against the own row's
    one (1 at ss_hot); the core's schematic gives 1 at every corner and
    crossing. It is no ringing but one kick: a run to 75 us at tt with the
    gate nets saved shows csa_out falling from the ceiling to 0.37 V at the
    release, then sagging to 0.24 V over 3 us, through the recovery trip
    (vls, 0.26 V). The recovery gate, 131 fF of drawn wiring lifted by its
    0.1 uA load, took about 2 us to turn the sink on, when csa_out was already
    turning back; the sink then threw csa_out to 0.9 V and aout dipped by
    160 mV. Two attempts, on the extracted netlist at tt alone, were not
    adopted: a 1 uA gate load turned the sink on sooner, but aout still
    dipped by 125 mV; a recovery trip lowered to 0.20 V (a resistor across
    Rtl) gave no kick, with csa_out's sag stopping 23 mV above the trip, too
    thin a margin to carry to the other corners. The sag itself, csa_out
    falling below its baseline for some 10 us after the release, is the
    cause to remove; note 18 removes it.

16. At the crossings on the extracted core (``make crossings``, the record
    doc/crossings.rst) the overload still fails at 85 C: at ff_hot (ff
    transistors, 3.0 V) the 5 fC charge 10 us after 1 pC peaks 32 to 33 %
    low and gives no pulse at thresholds of 30 and 35 mV; at ss_bcs_hot (ss
    transistors, bcs passives, 3.0 V) 1 pC gives two dout pulses, at every
    threshold and ihyst of the function rows. The core's schematic meets
    both at every crossing, and the extracted core meets them at the four
    CI corners. The release after 1 pC through the restore and recovery
    paths, as in note 12, was the first suspect; note 18 gives the cause
    and the fix.

17. In the same record, the function bench at ihyst 5 uA and the pin
    table's least threshold there (vth = vref + 37 mV) gave no pulse for the
    4 fC charge on the extracted core at ss_hot, ss_cold, ff_hot and
    ff_wcs_cold (tt and ff_cold gave one). The drawn core's gain at aout,
    9.3 mV/fC at the ss corners, puts 4 fC at 37 mV, on the threshold
    itself, where the schematic's 10.6 to 12 mV/fC left it 5 mV or more
    above. The least threshold of the pin table was set in mV on the
    schematic's gain; in charge it is now 4.0 fC at 5 uA. The run of the
    redrawn core (note 18) gave the same four misses, and with 1 nA of
    leakage into in the own row function_hysteresis_max (5 uA, vth = vref
    + 35 mV) also lost the 4 fC pulse at those four corners, where its CI
    run without leakage meets it. Note 22 restores the network's gain.

18. Notes 15 and 16 have one cause: the restore comparator, slowed by the
    drawn wiring on its mirror nodes (ca 100 fF, co 106 fF) and on
    restore_gate (54 fF), held the 1 uA restore on about 0.12 us past the
    trip. Out of the overload csa_out falls at 1 uA over Cf, 10 V/us, so it
    fell 1.2 V more, through its baseline, before in was released (ff_hot:
    from the trip at about 1.95 V to 0.42 V, then 0.36 V against a baseline
    of 0.62 V). Under its baseline csa_out can only climb back at the
    balancing sinks' few nA, so the 5 fC 10 us later met an amplifier still
    0.18 V low, or the recovery sink kicked it back up (the start-up
    swings and the second pulse at ss_bcs_hot). Runs of 24 us (5 fC, 1 pC
    at 10 us, 5 fC at 20 us) on the extracted netlist, with the comparator
    tail and the gate load widened from 2 to 8 um in that netlist, gave at
    every one of the seven corners and crossings one dout pulse per charge
    and the late 5 fC within 0.3 % of the first (ff_hot 32.6 % low before);
    csa_out stopped at most 0.13 V under its baseline (ss_hot), except at
    ss_bcs_hot (0.23 V, back within 10 us, no second pulse). The startup bench on
    the same netlist at tt gave one swing (three before). The tail and the
    gate load are now 8/1 um: the tail carries 19.4 uA at tt (operating
    point of the extracted core), and the load, of the same size, draws
    current only while the restore is on. The channel's runs on the redrawn core are in
    the crossings and extracted-core records.

19. After that fix, start-up at the crossing ss_bcs_hot (ss transistors,
    bcs passives, 3.0 V, 85 C) on the extracted core still gives 2 aout
    swings over 50 mV after the release against the own row's 1 (``make
    crossings``). The 1 pC run of note 18 at that crossing, with the
    charge amplifier's nets saved, shows the rest of the sag: csa_out falls
    from 1.0 V at the release to 0.33 V over 1.7 us with the restore
    already off. During the overload the fold node rose from 0.79 to 1.51 V
    and fell back; through the sink's gate-drain capacitance this kicked
    its filtered gate vbn up by 25 mV and, after 1 us of relaxing through
    the filter, down again, to 5.8 mV under its rest; the cascode gate vcn
    sat 64 mV low. With the sink weaker, in settles 1.5 mV higher, and as
    vbn recovers (its filter's few us) in comes back down; that 1.5 mV on
    the 20 pF detector and the input device's gate, about 37 fC, passes
    through Cf and pulls csa_out some 0.3 V down, from where only the
    balancing sinks' few nA lift it. The start-up run at that crossing was
    not probed; the same kick is the likely cause there. Note 23 gives the
    repair that brought the row back to one swing; the kick itself stays
    (a fold clamp nearer the fold's rest level would bound it).

20. The restore trip on the extracted core (trip bench of ``make
    crossings``) lies 1.11 to 1.95 V above the csa_out baseline at every
    corner and crossing, as V2 asks, but only 0.162 V under the ceiling at
    ss_cold, against the at least 0.25 V that V2 asks there (0.156 to
    0.200 V over all seven); the core's schematic gave 0.283 V at ss_cold
    (0.243 to 0.309 V). A trip bench at ss_cold on the
    extracted netlists with the trip reference vts saved, before and after
    the comparator of note 18 (both gave the same figures), shows the
    restore first turning on at csa_out = 1.70 V, 0.26 V under the ceiling,
    with vts at 1.675 V; while the slow ramp then holds the restore
    switching on and off, vts climbs to 1.70 to 1.72 V and csa_out's
    highest point with it, to 1.80 V. The drawn core couples co, which
    swings 2.8 V at each switching, to vts through 24 fF of wiring, and vts
    is a high-impedance node of the replica; that coupling is the suspect,
    not confirmed at the time. Note 21 gives the cause and the repair.

21. The cause of note 20 lay in two couplings of the drawn wiring. Trip
    benches at ss_cold on the extracted netlist of commit c7d9fb9, with vts,
    co, restore_gate and csa_out saved, each run with one element of the
    netlist changed: the 24 fF between co and vts removed gave 0.179 V under
    the ceiling (0.162 V as drawn); 1 pF added from vts to vss gave 0.173 V;
    the 7.1 fF between restore_gate and in removed gave 0.238 V; both
    couplings removed gave 0.274 V. At each switching restore_gate falls
    by 3 V, and through those 7 fF it pulled charge out of in: csa_out
    climbed a further 55 mV in 18 ns after the comparator had tripped. As
    csa_out nears the trip, co rises and pulled vts up by about 40 mV. The
    same run shows the comparator's tail at 2.76 to 2.82 V against a vdd
    of 3.0 V: at ss_cold the 8/1 um tail source has about 0.2 V and works in
    its linear region near the trip, which slows the comparator; that was
    not changed. Repair in layout/core.tcl: vts is drawn as a quiet net
    (1 um gaps in every stack, an outer spine between vss spines), and Mrl,
    the only device of its row on in, sits at the row's right end beside
    the spines, so that in's track no longer runs beside restore_gate's.
    The extraction now gives 0 fF between restore_gate and in and 5.9 fF
    between co and vts (vts 67 fF in all, 152 fF before). The trip bench
    at ss_cold on it (``signoff sim benches/crossings.toml trip --corner
    ss_cold``, extracted core, commit 5b63549): 0.262 V under the ceiling
    and 1.076 V above the baseline.

22. The gain of note 17 was restored in the network, not in the pin table.
    Cp is now 0.47 pF (17.65 um square) in place of 0.70 pF, so that with
    the 0.24 pF that Cz's bottom plates and the drawn wiring put on pz
    (note 11), pz carries 0.71 pF as the schematic did before the layout.
    The estimated wire load of pz in cells/wires/conveyor.spice is now the
    extracted 240 fF in place of 10 fF, so the core's schematic keeps the
    same 0.71 pF, and its figures stay where they were (CI run of commit
    93204e6: 11.30 mV/fC at tt and ENC 497.5 to 613.9 e-, as before). The function bench
    at ihyst 5 uA and vth = vref + 37 mV at ss_hot on the extracted core
    (commit 5b63549) gave 0 errors, with the 4 fC pulse seen; it lost
    that pulse before.

23. The start-up at ss_bcs_hot on the extracted core of notes 21 and 22
    gave 4 aout swings over 50 mV after the release (2 before). A run to
    62 us with the core's nets saved: csa_out sags after the release from
    the ceiling to 0.19 V over 3 us, as in note 19, while vbn recovers from
    its kick and in drifts 3 mV down; there the recovery comparator, with
    its 1 uA tail (2/4 um) on about 185 fF of drawn wiring on each of
    dm and do (extraction of commit c7d9fb9), turned the
    recovery sink on 1.3 us after csa_out crossed its low trip and held it
    on some 0.5 us too long. The sink threw csa_out from 0.19 V to 1.16 V,
    and aout swung from -63 to +99 mV around its level. The recovery
    comparator's tail is now 8/1 um, as the restore comparator's. The same
    run then shows the recovery acting for about 1 us at 59 us, lifting
    csa_out by 13 mV, with aout moving 2 mV; the startup bench at
    ss_bcs_hot (``signoff sim benches/crossings.toml startup --corner
    ss_bcs_hot``, extracted core, commit 5b63549) gives 1 swing, settling
    at 77.4 us. The sag itself is not removed: at that crossing csa_out
    then stays about 0.45 V under its baseline for tens of us after
    start-up, held at the recovery trip, and climbs back at the balancing
    sinks' rate.

24. The crossings on the core of notes 21 to 23 (``make crossings``,
    commit 5b63549) gave one new miss: start-up at ff_wcs_cold (ff
    transistors, wcs passives, 3.6 V, -20 C) settles aout to within 1 mV at
    90.0 us, and the startup bench, which wants 10 us of quiet before its
    probe at 100 us, reports the run as not settled (250 us against at
    most 100 us). Before Cp was resized it settled at 89.3 us. A run to
    95 us with the core's nets saved (extracted core, ff_wcs_cold): at the
    release the fold node falls from 1.92 to 1.0 V; the cascode gate vcn
    jumps 80 mV and the sink gate vbn sits 35 mV low, and both relax over
    some 30 us; csa_out dips to 0.52 V and climbs back; pz sits 3.3 mV under
    vref at 70 us and 0.2 mV under it at 90 us, and aout follows it at the
    shaper's gain, from -104 mV at the release to -1.0 mV at 90 us. The
    larger gain should make the same tail about 10 % taller; the two were
    not run apart. The fold node's rise
    during the overload (to 1.9 V at ff_wcs_cold, against its 1.0 V rest)
    is behind this tail and behind the sag of note 19. One attempt, on the
    extracted netlist alone and not adopted: the fold clamp's gate moved
    from vss to the sink's source (0.52 V) and its well onto the fold node,
    so that it would turn on nearer the rest level. In the same start-up
    runs the fold node still rose to 2.6 V at ff_wcs_cold and 1.8 V at
    ss_bcs_hot, since during the overload the clamp carries the input
    device's excess of several mA and its threshold hardly matters; aout
    was again 1.0 mV under its level at 90 us. The case stands in
    signoff/pending.

25. The CI run of commit 6b9a937 (core schematic) ended SIGNOFF FAIL: the
    operating point of three runs at tt (mismatch sample 11 of the offset
    and pulse benches, and the function bench at ihyst 1 uA and vth = vref
    + 15 mV) failed in gmin and source stepping and then in the benches'
    fallback transient from power-up, with "timestep too small". The
    function deck with the recovery comparator's tail back at 2/4 um
    converged; with the tail at 8/1 um and the fallback transient in 10 ns
    steps in place of 100 ns, all three converged too (runs of those decks
    alone, to 1 us). Every bench's fallback now takes 10 ns steps.

26. The miss of note 24, second attempt, adopted. Runs of the startup deck
    on the extracted core of commit 5b63549 at ff_wcs_cold to 120 us, with
    the core's nets saved and one element changed per run in the extracted
    netlist (settling read against aout's mean over 95 to 100 us, so about
    3 us earlier than the bench reads it):

    - As drawn: the fold node stands at 3.5 V through the restore, because
      in starts at 0 V and the input device is fully on; it falls to 1.0 V
      over the last 5 us before the release at 65.3 us (note 24's 1.92 V is the level
      it passes at 63 us, during that fall). The restore charges in at 41 mV/us, about
      1.1 uA on 27 pF, from 1.06 V at 20 us to 2.92 V. Through the sink's
      gate-drain capacitance the fall pulls vbn 60 mV low, and the 0.18
      Mohm filter gives it back over some 30 us; the input device has to
      carry more current as vbn returns, so in drifts 4 mV down, and the
      conveyor moves that charge out of 27 pF through a sag of csa_out.
      Settling 86.7 us.
    - Rf2 at a quarter of its length: 86.0 us. Rf1 at a quarter: 76.1 us;
      at an eighth: 74.5 us.
    - The restore current doubled (Mrl and Mrl2 at 2 um long): release at
      39.6 us and settling 69.6 us, but csa_out sank to the recovery trip
      (0.28 V) for 20 us after the release.
    - Rf1 at a quarter with a start-up NMOS from vdd to in, its gate on the
      fold node (on only while in lies a threshold below fold): release at
      25.1 us and settling 56.8 us, but csa_out fell to 0.04 V at the
      release, and the cascode gate vcn, still charging, then set the pace.
      Not adopted: a new device on in, for margin that was not needed.

    The noise bench at ss_hot (core schematic) with Rf1 at 55, 27.5, 13.75
    and 6.88 um: ENC 613.9, 614.9, 616.0 and 617.0 e-. Rf1 is now 13.75 um
    (45 kohm, pole 140 kHz with 25 pF), drawn as two segments. The startup
    bench on the new extraction (``signoff sim benches/crossings.toml
    startup``, commit c7947a5): 75.9 us at ff_wcs_cold (release 66.7 us),
    73.9 us at ss_bcs_hot, 68.5 us at ff_hot, one swing at each; ``make
    crossings`` on the same sources gave the same figures, and ``make
    extracted`` 73.1 to 74.6 us at the four corners.

27. The INL doubled on the extracted core: 0.73 % at ff_cold from 1 to 60 fC
    (0.75 % to 80 fC) on the lean extraction, 0.39 % on the schematic with
    estimated wire loads, both expansive. A deck of 1, 20, 60 and 80 fC at
    ff_cold, with the aout peak per fC against that of 20 fC: -1.72, +3.66
    and +4.85 % as drawn, -1.90, +2.14 and +2.95 % on the schematic. Removing
    the wiring capacitors of one group of nets from the lean netlist at a
    time: all of them, -1.40, +1.50 and +2.09 %; those of the conveyor,
    -1.44, +1.57 and +2.15 %; those of the conveyor but d and x, -1.40,
    +1.52 and +2.08 %; those of d and x alone, +3.10 % at 60 fC; those of
    the fold node (1.36 pF), +3.51 %; those of the two comparators, +3.22 %.
    With every net saved, each capacitor on in multiplied by its far net's
    step gave the charge it took: the level shift s1, which follows csa_out
    through Mls on a 1 uA pull-up and 186 fF of wiring, rose at most at 10.9
    V/us against csa_out's 62 V/us at 80 fC, and through 4.6 fF of wiring
    beside in it took 3.9 % of the charge at 1 fC and 2.0 % at 80 fC, 40 ns
    after the charge. s1, do (which follows csa_out too) and recovery_gate
    (3 V at a recovery, and beside in once s1 had moved) are now quiet nets
    of the layout script: s1 to in 0.17 fF, do and recovery_gate under 0.7
    fF. With s1 alone quiet, INL 0.397 and 0.506 % at ff_cold; with all
    three, 0.357 and 0.461 % at ff_cold, 0.266 and 0.345 % at tt; peaking
    time +0.9 ns, gain +3 %, and ENC 4 to 5 e- lower at both corners (on the
    first lean netlist, whose ENC note 10 of the benches explains).

Discriminator layout
--------------------

Figures are from ``make layout``, ``signoff run signoff/discriminator.toml``
and its trip-delay bench on the lean extraction, and from the channel's
function bench with the drawn discriminator.

1. The hold capacitor C1, a 10 by 10 um cap_cmim from vdd to pb, could not
   be drawn: a MIM lies between Metal5 and TopMetal1, which must stay free
   over the block for the macro's straps. C1 became MC1, a PMOS gate
   capacitor of 24/2 um in four fingers from vdd to pb; the pulse bench's
   delays moved by under 0.2 ns (tt, schematic).

2. DRC found metal2 slivers (M2.a, M2.b) at every dummy. The tie from the
   dummy's first column to its gate bar was 0.2 um wide and met the bar's
   narrower end. The tie now covers the bar's end up to its far edge.

3. DRC found the contact bars of guard rings overlapping (CntB.a1, CntB.b,
   CntB.b2, CntB.h1) where output devices of different sizes abutted, since
   their rings did not line up. Unlike devices now stand 1 um apart.

4. The first drawing tripped in 48.4 ns at tt (39.5 to 59.6 ns over the
   corners) against 21.7 ns on the bare schematic, and after a first fix
   (38.0 ns at tt) the channel's function bench at tt and ff_cold gave no
   dout pulse for the near-threshold charge (near_pulses 0, one error in two
   of its three settings). Removing the wiring capacitors of one net at a
   time from the lean netlist: those of the first stage's output x alone
   gave 21.7 ns, those of n1 35.7 ns, those of y 45.7 ns. x carried 35 fF:
   the mirror's twelve 4 by 4 um units spread over 65 um with MN4 at the
   row's end, and the drain columns of the pair and the mirror stood beside
   source columns and guard rings. The mirror is now four fingers of 6 um in
   ABBA units of two (the schematic's ng 6 became 4; same size), MN4 stands
   between the XMN3 units and is turned so that its gate meets x in the
   drain channel, and the pair's and MP4's units have their sources in the
   outer columns. x carries 18.0 fF and y 20.9 fF; the trip delay is 23.0 to
   32.2 ns (21.1 to 29.4 ns on the schematic with estimated wires), and the
   function bench at tt and ff_cold gives no error and one near pulse. The
   trip-delay row's upper bound, 38 ns, refuses a first stage as slow as
   the first fix's.

5. ``make crossings`` on the drawn channel (sources of commit 461e852)
   lost the near-threshold pulse at ss_bcs_hot (ss transistors, bcs
   passives, 3.0 V, 85 C): one wrong decision and no dout pulse at ihyst
   5 uA (vth = vref + 35 and 37 mV, with and without 1 nA of leakage) and
   with 1 nA of leakage into in at ihyst 1 uA; the near charge passed vth
   by 2.85 to 2.90 mV. The same runs passed with the discriminator's
   schematic and its estimated wires in place of its extraction, so the
   drawn block's trip, 2 to 3 ns slower, was the cause. The tail source MP1
   was raised from 120 to 180 um (90 uA): every setting passed, but the
   trip delay fell to 17.8 ns at ff_cold, under the trip_delay row's 18 ns.
   At 150 um (75 uA) every one of those settings gives one dout pulse and
   no error at ss_bcs_hot, and the trip delay is 19.9 to 27.3 ns over the
   corners, within the row (``signoff sim benches/crossings.toml function
   --corner ss_bcs_hot``, and signoff/discriminator.toml, on the sources of
   the fix). The supply current rises by 15 uA.

Model
-----

Figures are from the model bench (``signoff sim signoff/channel.toml model``)
on the lean drawn core at the four corners.

1. The first cut took the restore path's trip at csa_out's ceiling and read
   its release from one 1 pC charge as the lowest level of a fast fall. The
   release came out anywhere from 61 to 1000 mV, time over threshold at 1 pC
   was 20 to 25 % short at tt and 8.5 us against 1.0 us at ff_cold, and the
   model's INL was zero. The 1 pC charge also came 2 us after the 20 fC one
   and rode on its tail. A slow ramp of input current showed the restore path
   holding csa_out 1.42 V above its baseline at tt (the trip), under a ceiling
   of 1.73 V, and while csa_out is clipped aout stands at 1.74 V where the
   model gave 0.13 V: out2 copies most of the restore current into pz. The
   fix is a deck of its own (100 fC to 1 pC, 8 us apart, and the ramp), the
   trip from the ramp, the release where the fall after 1 pC slows to half
   the restore rate, and the copied share from aout's plateau while clipped.

2. The restore current read from the clipped span (500 fC against 1 pC) was
   0.92 uA at tt, but with it the model left the ceiling 120 ns late: the
   model's feedback lags by tau_c, and the transistors' csa_out leaves the
   ceiling slowly while the amplifier recovers. Fitting the current to the
   end of the clipped span gave 1.19 uA and time over threshold 13 % short
   at 1 pC. The current and a turn-on delay are now fitted so that csa_out
   falls through the level half-way from trip to release as soon as the
   transistors' after 1 pC and after 200 fC (0.98 uA after 83 ns at tt).

3. The model peaked 3.4 to 4 ns early at every corner. The fit of aout over
   csa_out missed by 21 to 42 % near 30 MHz, and merged the op-amp's pole
   and the low-pass into two equal 34 ns poles at ss_hot; the csa_out fit up
   to 100 MHz missed by 27 %. Both lacked a pure delay beyond their poles.
   With a delay in each fit (0.5 to 0.7 ns and 2.7 to 4.0 ns) the misfits
   are 3 to 7 %, the low-pass comes out at its RC, and
   the model peaks 1 to 2 ns early, of which 0.55 ns is the benches' 1 ns
   charge delivery.

4. The first reading of csa_out's step for the linearity fit gave 7.5
   mV/fC at 5 fC against 8.4 mV/fC at 20 fC. The 5 fC charge comes 6 us after the
   20 fC one, and a flat baseline missed the decay under it. The step is
   now read against the slope of csa_out before the charge.

5. Time over threshold below 1 pC stays long: at tt 745, 490 and 716 ns at
   100, 200 and 500 fC against the transistors' 587, 330 and 603 ns. At
   100 fC the restore path does not act, so the model's aout tail after the
   peak stands above the release level longer than the transistors'. With
   the clipped-span current of note 2 and no delay, a share of 0 copied into
   pz left 1 pC 19 % short, the plateau's share (0.85) left 200 fC 69 %
   long, and copying only while clipped left 1 pC 12 % short; after note 2's
   fit, the plateau's share with the clipped span's end left 200 fC 54 %
   long. No constant share held 200 fC, 500 fC and 1 pC together. On the
   present layout the model was 19 to 40 % long from 100 to 500 fC and 5 to
   8 % long at 1 pC (Model curves, commit 81f50f8). Note 6 gives the cause
   and the fix.

6. Time over threshold against the transistors at 5, 20, 50, 100, 200 and
   500 fC and 1 pC, the function bench's setting (vth = vref + 30 mV, ihyst
   1 uA), the model at most 10 % off as the aim. The transistors' aout after
   20 fC stands 2.3 % of its peak above the baseline 0.5 us after the peak
   and 0.69 % 1 us after it; the model stood at 3.4 and 1.35 % and then
   0.1 % under the baseline. The model's csa_out falls with two poles (the
   conveyor's lag, 0.54 us at tt, and the 2.8 us decay), and its single pz
   zero, fitted free (2.27 us), cancelled neither; out2 copies out1 with its
   lag (10.04 times from 0.5 us after the charge, failure note 16 of the
   charge amplifier), so the transistors' pz cancels both. Beyond that the
   transistors' aout over csa_out holds a doublet near 0.6 us, a share of
   the signal that reaches aout late (the tail of failure note 16), and the
   discriminator falls 25 to 30 ns after aout passes the release level on a
   pulse's slow tail (0.1 to 0.3 mV/ns), against the 8 ns that the trip
   deck's 20 mV step gave. Each attempt ran ``make -j 2`` of the four model
   runs (``signoff sim signoff/channel.toml model``) on the lean drawn core
   and kept model_agreement, model_enc and model_peaking_time met. Figures
   are model against transistors in percent at 5, 20, 50, 100, 200, 500 and
   1000 fC, over tt, ss_hot, ss_cold and ff_cold.

   a. Commit e1fdce7: pz copies the conveyor's lag (the zeros tau_c s^2 + s
      + w_z), w_z tied to the decay, and the doublet 1 + e / (1 + s tau_s)
      fitted with the network from csa_out to aout (e 17 to 23 %, tau_s
      0.51 to 0.70 us); the plateau's network gain includes 1 + e. tt -12.4,
      -8.7, -2.6, +9.1, -18.5, -3.5, -2.2; ss_hot -10.8, -7.8, -2.3, +7.4,
      -6.2, -4.5, -2.5; ss_cold -11.1, -6.0, 0.0, +8.7, +19.4, +5.3, +1.3;
      ff_cold -14.0, -9.7, -3.0, +11.3, -28.6, -0.2, -2.6. model_agreement
      0.004 to 1.34 %.
   b. Commit 2a8e1df: the discriminator turns once its overdrive,
      integrated from the crossing, reaches a share, and a delay later; both
      fitted for each edge to the step and to four ramps (0.1 to 3 mV/ns)
      added to the trip deck (fall: 25.9 to 28.6 mV ns and 7.7 to 8.4 ns,
      misfit 2.3 ns). tt -4.4, -3.8, +1.8, +14.0, -16.4, -2.6, -1.8; ss_hot
      -3.3, -3.2, +1.8, +11.8, -3.1, -3.4, -1.9; ss_cold -3.4, -1.3, +4.1,
      +12.9, +23.3, +7.1, +2.3; ff_cold -5.5, -4.6, +1.9, +16.7, -27.9,
      +0.4, -2.4. The ac doublet left the model's fall after 20 fC 6 to
      43 % high from 0.5 to 1 us after the charge, where 100 fC releases.
   c. Commit bc52609 (``make model-curves``, Model curves): the doublet's
      share and time refitted to the 20 fC pulse's fall from 0.35 to 3 us
      after the charge (e 13 to 20 %, tau_s 0.21 to 0.31 us, misfit at most
      0.52 % of the peak). tt -2.1, -1.1, +2.2, +4.9, -11.7, -3.0, -2.1;
      ss_hot +0.5, -0.5, -0.3, -1.7, -2.6, -5.3, -2.9; ss_cold -0.4, -0.4,
      -0.5, -1.9, +10.6, -2.1, -1.2; ff_cold -3.4, -2.1, +1.8, +4.6, -26.5,
      +0.6, -2.3. model_agreement 1.23 to 2.05 %, model_enc 1.54 to 2.68 %,
      model_peaking_time 81.6 to 119.4 ns.

   Every charge but 200 fC is now within 5.3 %. 200 fC misses at tt (-11.7
   %), ss_cold (+10.6 %) and ff_cold (-26.5 %). It lifts csa_out just past
   the restore path's trip, and the transistors' restore path lets go at a
   level that depends on the charge: at ff_cold csa_out stops falling at
   about 1.3 V after 200 fC, against the 0.97 V release read after 1 pC,
   and the model, restoring down to 0.97 V, drives aout 49 mV under the
   baseline and drops dout early. Comparing the release with csa_out's
   level before the loop's rise (a fourth try, not committed) moved tt,
   ss_hot and ss_cold to +10.8, +14.5 and +18.3 % and left ff_cold at
   -26.4 %. A release that depends on how long the path restored is not
   modelled; no row of the specification bounds the model's time over
   threshold.


Shaper layout
-------------

Figures are from ``make layout``, ``signoff extract signoff/shaper.toml
shaper`` and ``signoff run signoff/shaper.toml`` on the drawn shaper.

1. The first run of ``layout/shaper.tcl`` never ended. The script scaled
   every size word of the netlist from metres to um, ng included, so the
   generator was asked for 2,000,000 fingers of 0 um. Only w and l are now
   scaled.

2. The block's lower left corner came out at 1.23, 0 um: the n-well and
   guard ring of the pair's first unit reach 0.77 um past the generator's
   fixed box, which the rows start from. The script now moves the finished
   drawing so that its bounding box starts at 0, 0, and shifts the port
   places with it.

3. The shaper_gain row was first not measured: the deck printed
   ``gain.peak_mv_fc``, while signoff reads a bench's figure by its own name
   (``peak_mv_fc``). The deck now prints the bare names.

4. Both planted faults were first written with ``command = "make lean"``,
   which signoff refused (a fault's own build is its ``build`` key; a
   ``command`` is a test of its own that must print ``says``). They now
   name the build, in both the shaper's and the channel's configurations.

5. The drawn shaper gives 3.7 % more channel gain than its schematic with
   estimated wire loads at tt (11.34 against 10.94 mV/fC, pulse bench) and
   loses 3.4 degrees of loop margin (72.7 against 76.1). The wiring lowers the
   gain (without any wiring capacitor the shaper's own gain rises from 14.23
   to 15.30 mV/fC), so the rise comes from the devices as drawn; the split
   resistors alone lower it (Rf1/Rf2 falls by 0.7 %). The cause is open.

Channel macro
-------------

Figures are from ``make macro``, ``tools/straps.py`` on the lean netlists
of the blocks and of the macro, and ``signoff run signoff/macro.toml``.

1. The straps' loads in the channel's schematic were first estimated for
   the nets between blocks alone (pz, aout, the shaper's joined out and fb,
   vref). The macro's extraction showed a fifth: the core's fb and
   csa_out pins stand 183 um apart on the core's right edge, and their join
   runs two Metal5 lanes up over the core's spines to the gap above it,
   70 fF on csa_out that no bench had seen. The channel's schematic now
   carries all five straps' loads, taken from the extraction and rounded up.

2. The core was 247.2 um wide, its input strap running out to x = -2.0 um,
   and the macro, whose width is the core's, came out 0.2 um over the 247 um
   pitch that the plan gives an array. The input strap now ends at -1.78 um;
   the core and the macro are 247.0 um wide, and the core's DRC, LVS and
   layout fault were run again on it.
