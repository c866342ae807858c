.. ---------------------------------------------------------------------------
.. extracted.rst    the drawn core's lean netlist and the benches' steps
.. ---------------------------------------------------------------------------
.. Written by tools/compare.py (make compare); do not edit by hand.

The drawn core in simulation
============================

Every channel bench simulates the drawn core from its lean netlist, which ``make lean`` writes
from the kit's Magic extraction of the current GDS (``tools/lean.py``). Parallel fingers with
the same nets, model, width and length become one instance whose m is the finger count, with
the fingers' mean junction areas and perimeters, and dummies whose terminals share one net are
dropped. The wiring capacitance is kept, less the capacitors under 0.1 fF. The kit hands m to
PSP as its multiplier, which simulates exactly the parallel fingers. A merge into one instance
with ng instead gave the 320-finger input device 41 % more input noise at 10 MHz, and an ENC
of 753 e- at tt against 529 e-, so ng is not used.

The kit's mismatch library draws delvto and factuo with a sigma proportional to
1/sqrt(m l w), so a merged instance keeps the statistics of its fingers (only the small
absolute draws of w and l are drawn once for the instance). The kit draws per instance in
netlist order, so samples of two netlists are not paired, and the threshold offset figure of
CI moved on this change by redrawing alone. ``make mismatch`` ran the offset bench over 200 samples on the lean netlist (doc/mismatch.rst, commit 479bfba): sigma 0.223 fC, against 0.202 fC on the core's schematic.

1 Netlists
----------

The table gives each netlist of the core with its size, the CPU seconds of ngspice for the
pulse deck at tt run alone from that netlist's run folder, and the figures at tt (pulse and
noise benches with their present decks).

.. list-table::
   :header-rows: 1

   * - netlist
     - MOS instances
     - other devices
     - wiring capacitors
     - pulse deck CPU s
     - peaking time ns
     - gain mV/fC
     - ENC e-
   * - lean extraction
     - 63
     - 98
     - 686 (8130 fF)
     - 6.5
     - 100.234
     - 10.9376
     - 523.7
   * - finger-by-finger extraction
     - 648
     - 126
     - 1417 (8159 fF)
     - 36.4
     - 100.225
     - 10.9285
     - 523.8
   * - schematic with estimated wire loads
     - 70
     - 32
     - 16 (486 fF)
     - 3.7
     - 101.133
     - 11.2936
     - 581.2

The schematic's wiring capacitors are the estimated wire loads of the charge amplifier and the
conveyor. The MOS count of the schematic is that of its instances, some of which hold several
units.

2 Lean against finger-by-finger
-------------------------------

The lean netlist must give the finger-by-finger netlist's figures within 0.5 ns of peaking
time, 0.5 % of gain and 1 % of ENC, with the function rows identical. The table gives both at
the four corners.

.. list-table::
   :header-rows: 1

   * - corner
     - peaking time ns, lean / full
     - gain mV/fC, lean / full
     - ENC e-, lean / full
     - function bench, lean / full
   * - tt
     - 100.2 / 100.2 (+0.009 ns)
     - 10.94 / 10.93 (+0.083 %)
     - 523.7 / 523.8 (-0.025 %)
     - own setting: errors 0 / 0, near pulses 1 / 1, recovery 0.130 / 0.130 %; ihyst_a_1e-06_thr_0.015: errors 0 / 0, near pulses 1 / 1, recovery 0.130 / 0.129 %; ihyst_a_5e-06_thr_0.035: errors 0 / 0, near pulses 1 / 1, recovery 0.125 / 0.125 %
   * - ss_hot
     - 120.2 / 120.2 (-0.014 ns)
     - 10.32 / 10.32 (-0.046 %)
     - 557.5 / 557 (+0.097 %)
     - own setting: errors 0 / 0, near pulses 1 / 1, recovery 0.241 / 0.190 %; ihyst_a_1e-06_thr_0.015: errors 0 / 0, near pulses 1 / 1, recovery 0.234 / 0.198 %; ihyst_a_5e-06_thr_0.035: errors 0 / 0, near pulses 1 / 1, recovery 0.231 / 0.195 %
   * - ss_cold
     - 111.8 / 111.8 (+0.017 ns)
     - 10.38 / 10.38 (+0.066 %)
     - 452.2 / 452.3 (-0.023 %)
     - own setting: errors 0 / 0, near pulses 1 / 1, recovery 0.094 / 0.095 %; ihyst_a_1e-06_thr_0.015: errors 0 / 0, near pulses 1 / 1, recovery 0.086 / 0.084 %; ihyst_a_5e-06_thr_0.035: errors 0 / 0, near pulses 1 / 1, recovery 0.091 / 0.090 %
   * - ff_cold
     - 83.67 / 83.69 (-0.023 ns)
     - 11.48 / 11.47 (+0.097 %)
     - 497.1 / 497.3 (-0.029 %)
     - own setting: errors 0 / 0, near pulses 1 / 1, recovery 0.159 / 0.158 %; ihyst_a_1e-06_thr_0.015: errors 0 / 0, near pulses 1 / 1, recovery 0.167 / 0.165 %; ihyst_a_5e-06_thr_0.035: errors 0 / 0, near pulses 1 / 1, recovery 0.154 / 0.172 %

Largest differences: peaking_ns 0.023, gain_mv_per_fc 0.097, enc_e 0.097; the function rows are identical. The lean netlist agrees within the bounds above.

At ss_hot the finger-by-finger netlist's aout left its operating point by 1.4 mV within the
first microsecond of the pulse bench's transient and settled 1.5 mV above the lean netlist's
baseline (801.6 against 800.1 mV); at the other corners the two baselines lie within
0.02 mV. The overload recovery figure, read against the baseline, differs most there (table
above). The cause was not traced.

3 Step limits
-------------

The pulse, linearity and noise decks read their figures after charges injected at known times.
A grid source puts a breakpoint every 2 ns for 400 ns from each charge, and elsewhere the step
may grow to 100 ns. The start-up, function, rate and offset decks keep a limit of 1 to 5 ns over
the whole run, because the events they read fall where the circuit puts them. Each deck below
was run from the lean run's folder as it is and as a copy with a 1 ns limit over the whole run
and no grid. The table gives each figure with both, the change and the deck's tolerance, and
ngspice's CPU seconds for both.

.. list-table::
   :header-rows: 1

   * - deck
     - corner
     - figure with 1 ns, with the grid (change, tolerance)
     - CPU s
   * - pulse
     - tt
     - peaking_ns 100.25 to 100.23 (-0.0160 ns, tolerance 0.2 ns); gain_mv_per_fc 10.947 to 10.938 (-0.0822 %, tolerance 0.2 %); undershoot_pct 0.017627 to 0.018095 (+0.0005, tolerance 0.01); power_mw 10.411 to 10.411 (+0.0000, tolerance 0.01)
     - 91.8 to 9.1
   * - pulse
     - ss_hot
     - peaking_ns 120.24 to 120.2 (-0.0410 ns, tolerance 0.2 ns); gain_mv_per_fc 10.326 to 10.32 (-0.0658 %, tolerance 0.2 %); undershoot_pct 0.010449 to 0.010674 (+0.0002, tolerance 0.01); power_mw 9.4432 to 9.4432 (+0.0000, tolerance 0.01)
     - 98.1 to 10.8
   * - pulse
     - ss_cold
     - peaking_ns 111.75 to 111.77 (+0.0190 ns, tolerance 0.2 ns); gain_mv_per_fc 10.39 to 10.384 (-0.0635 %, tolerance 0.2 %); undershoot_pct 0.024566 to 0.024904 (+0.0003, tolerance 0.01); power_mw 9.4249 to 9.4249 (-0.0000, tolerance 0.01)
     - 195.0 to 17.9
   * - pulse
     - ff_cold
     - peaking_ns 83.67 to 83.666 (-0.0048 ns, tolerance 0.2 ns); gain_mv_per_fc 11.497 to 11.485 (-0.1052 %, tolerance 0.2 %); undershoot_pct 0.022932 to 0.023997 (+0.0011, tolerance 0.01); power_mw 11.392 to 11.392 (+0.0000, tolerance 0.01)
     - 117.0 to 10.3
   * - noise
     - tt
     - gain_mv_per_fc 10.947 to 10.938 (-0.0822 %, tolerance 0.2 %); enc_e 523.23 to 523.66 (+0.0826 %, tolerance 0.2 %)
     - 44.2 to 9.0
   * - noise
     - ss_hot
     - gain_mv_per_fc 10.326 to 10.32 (-0.0658 %, tolerance 0.2 %); enc_e 557.17 to 557.53 (+0.0653 %, tolerance 0.2 %)
     - 31.3 to 16.6
   * - noise
     - ss_cold
     - gain_mv_per_fc 10.39 to 10.384 (-0.0635 %, tolerance 0.2 %); enc_e 451.88 to 452.17 (+0.0644 %, tolerance 0.2 %)
     - 104.1 to 29.6
   * - noise
     - ff_cold
     - gain_mv_per_fc 11.497 to 11.485 (-0.1052 %, tolerance 0.2 %); enc_e 496.6 to 497.13 (+0.1055 %, tolerance 0.2 %)
     - 63.3 to 17.7
   * - linearity
     - tt
     - inl_pct 0.26417 to 0.26313 (-0.0010, tolerance 0.02); inl80_pct 0.34227 to 0.34117 (-0.0011, tolerance 0.02); gain_mv_per_fc 11.099 to 11.09 (-0.0829 %, tolerance 0.2 %)
     - 210.4 to 45.9
   * - linearity
     - ss_hot
     - inl_pct 0.24801 to 0.24808 (+0.0001, tolerance 0.02); inl80_pct 0.27024 to 0.27004 (-0.0002, tolerance 0.02); gain_mv_per_fc 10.484 to 10.477 (-0.0658 %, tolerance 0.2 %)
     - 201.4 to 45.2
   * - linearity
     - ss_cold
     - inl_pct 0.17978 to 0.17993 (+0.0002, tolerance 0.02); inl80_pct 0.23094 to 0.23155 (+0.0006, tolerance 0.02); gain_mv_per_fc 10.488 to 10.481 (-0.0667 %, tolerance 0.2 %)
     - 435.5 to 87.9
   * - linearity
     - ff_cold
     - inl_pct 0.35283 to 0.35356 (+0.0007, tolerance 0.02); inl80_pct 0.45567 to 0.45442 (-0.0012, tolerance 0.02); gain_mv_per_fc 11.695 to 11.683 (-0.1035 %, tolerance 0.2 %)
     - 255.7 to 55.8

Every figure moved less than its tolerance.

4 Runs
------

Each part of ``make compare`` and the sources checked out when it started:

- lean/pulse: sources of commit 479bfba, 2026-12-24.
- lean/noise: sources of commit 81e1f32, 2026-12-24.
- lean/linearity: sources of commit 8446951, 2026-12-24.
- lean/function: sources of commit 8446951, 2026-12-24.
- full/pulse: sources of commit 8446951, 2026-12-24.
- full/noise: sources of commit 8446951, 2026-12-24.
- full/function: sources of commit 8446951, 2026-12-24.
- schematic/pulse: sources of commit 81f50f8, 2026-12-24.
- schematic/noise: sources of commit 81f50f8, 2026-12-24.
- steps: sources of commit 5b41fef, 2026-12-24.

The CPU seconds were taken while other runs shared the machine's cores; they compare runs of
one table, not machines.

.. include:: extracted_drawn.rst
