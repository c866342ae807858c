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
CI moved on this change by redrawing alone. ``make mismatch`` ran the offset bench over 200
samples on the lean netlist (doc/mismatch.rst), against 0.202 fC on the core's schematic.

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
     - 673 (8274 fF)
     - 6.0
     - 99.351
     - 10.6186
     - 529.7
   * - finger-by-finger extraction
     - 648
     - 126
     - 1421 (8303 fF)
     - 31.2
     - 99.346
     - 10.6086
     - 529.8
   * - schematic with estimated wire loads
     - 70
     - 32
     - 16 (486 fF)
     - 4.1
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
     - 99.35 / 99.35 (+0.005 ns)
     - 10.62 / 10.61 (+0.094 %)
     - 529.7 / 529.8 (-0.029 %)
     - own setting: errors 0 / 0, near pulses 1 / 1, recovery 0.081 / 0.081 %; ihyst_a_1e-06_thr_0.015: errors 0 / 0, near pulses 1 / 1, recovery 0.081 / 0.081 %; ihyst_a_5e-06_thr_0.035: errors 0 / 0, near pulses 1 / 1, recovery 0.073 / 0.078 %
   * - ss_hot
     - 119.3 / 119.3 (+0.017 ns)
     - 10.03 / 10.03 (-0.030 %)
     - 564.1 / 563.6 (+0.088 %)
     - own setting: errors 0 / 0, near pulses 1 / 1, recovery 0.158 / 0.119 %; ihyst_a_1e-06_thr_0.015: errors 0 / 0, near pulses 1 / 1, recovery 0.154 / 0.129 %; ihyst_a_5e-06_thr_0.035: errors 0 / 0, near pulses 1 / 1, recovery 0.143 / 0.116 %
   * - ss_cold
     - 110.8 / 110.8 (+0.000 ns)
     - 10.06 / 10.06 (+0.080 %)
     - 458.2 / 458.3 (-0.029 %)
     - own setting: errors 0 / 0, near pulses 1 / 1, recovery 0.056 / 0.057 %; ihyst_a_1e-06_thr_0.015: errors 0 / 0, near pulses 1 / 1, recovery 0.056 / 0.051 %; ihyst_a_5e-06_thr_0.035: errors 0 / 0, near pulses 1 / 1, recovery 0.046 / 0.045 %
   * - ff_cold
     - 82.78 / 82.77 (+0.009 ns)
     - 11.15 / 11.14 (+0.110 %)
     - 502.4 / 502.6 (-0.035 %)
     - own setting: errors 0 / 0, near pulses 1 / 1, recovery 0.111 / 0.111 %; ihyst_a_1e-06_thr_0.015: errors 0 / 0, near pulses 1 / 1, recovery 0.106 / 0.115 %; ihyst_a_5e-06_thr_0.035: errors 0 / 0, near pulses 1 / 1, recovery 0.108 / 0.093 %

Largest differences: peaking_ns 0.017, gain_mv_per_fc 0.110, enc_e 0.088; the function rows are identical. The lean netlist agrees within the bounds above.

At ss_hot the finger-by-finger netlist's aout leaves its operating point by 1.4 mV within the
first microsecond of every transient and settles 1.5 mV above the lean netlist's baseline
(801.6 against 800.1 mV in the pulse bench); at the other corners the two baselines lie within
0.02 mV. The overload recovery figure, read against the baseline, differs there by 0.04 % of
the 5 fC peak. The cause was not traced.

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
     - peaking_ns 99.335 to 99.351 (+0.0162 ns, tolerance 0.2 ns); gain_mv_per_fc 10.628 to 10.619 (-0.0866 %, tolerance 0.2 %); undershoot_pct 0 to 0 (+0.0000, tolerance 0.01); power_mw 10.411 to 10.411 (+0.0000, tolerance 0.01)
     - 92.1 to 6.2
   * - pulse
     - ss_hot
     - peaking_ns 119.33 to 119.34 (+0.0130 ns, tolerance 0.2 ns); gain_mv_per_fc 10.033 to 10.026 (-0.0668 %, tolerance 0.2 %); undershoot_pct 0 to 0 (+0.0000, tolerance 0.01); power_mw 9.4432 to 9.4432 (+0.0000, tolerance 0.01)
     - 93.3 to 9.3
   * - pulse
     - ss_cold
     - peaking_ns 110.77 to 110.78 (+0.0080 ns, tolerance 0.2 ns); gain_mv_per_fc 10.071 to 10.065 (-0.0685 %, tolerance 0.2 %); undershoot_pct 0 to 0 (+0.0000, tolerance 0.01); power_mw 9.4249 to 9.4249 (-0.0000, tolerance 0.01)
     - 200.1 to 14.4
   * - pulse
     - ff_cold
     - peaking_ns 82.768 to 82.775 (+0.0070 ns, tolerance 0.2 ns); gain_mv_per_fc 11.167 to 11.154 (-0.1146 %, tolerance 0.2 %); undershoot_pct 0 to 0 (+0.0000, tolerance 0.01); power_mw 11.392 to 11.392 (+0.0000, tolerance 0.01)
     - 119.7 to 10.3
   * - noise
     - tt
     - gain_mv_per_fc 10.628 to 10.619 (-0.0866 %, tolerance 0.2 %); enc_e 529.21 to 529.66 (+0.0862 %, tolerance 0.2 %)
     - 42.8 to 8.7
   * - noise
     - ss_hot
     - gain_mv_per_fc 10.033 to 10.026 (-0.0668 %, tolerance 0.2 %); enc_e 563.69 to 564.07 (+0.0672 %, tolerance 0.2 %)
     - 29.6 to 11.7
   * - noise
     - ss_cold
     - gain_mv_per_fc 10.071 to 10.065 (-0.0685 %, tolerance 0.2 %); enc_e 457.84 to 458.16 (+0.0692 %, tolerance 0.2 %)
     - 95.6 to 24.0
   * - noise
     - ff_cold
     - gain_mv_per_fc 11.167 to 11.154 (-0.1146 %, tolerance 0.2 %); enc_e 501.82 to 502.4 (+0.1150 %, tolerance 0.2 %)
     - 62.9 to 16.6
   * - linearity
     - tt
     - inl_pct 0.62216 to 0.62232 (+0.0002, tolerance 0.02); inl80_pct 0.70579 to 0.70805 (+0.0023, tolerance 0.02); gain_mv_per_fc 10.915 to 10.905 (-0.0916 %, tolerance 0.2 %)
     - 220.0 to 45.9
   * - linearity
     - ss_hot
     - inl_pct 0.50922 to 0.50889 (-0.0003, tolerance 0.02); inl80_pct 0.62974 to 0.62787 (-0.0019, tolerance 0.02); gain_mv_per_fc 10.27 to 10.262 (-0.0711 %, tolerance 0.2 %)
     - 217.7 to 44.7
   * - linearity
     - ss_cold
     - inl_pct 0.50163 to 0.50167 (+0.0000, tolerance 0.02); inl80_pct 0.63828 to 0.63984 (+0.0016, tolerance 0.02); gain_mv_per_fc 10.269 to 10.261 (-0.0750 %, tolerance 0.2 %)
     - 453.9 to 94.7
   * - linearity
     - ff_cold
     - inl_pct 0.73062 to 0.73301 (+0.0024, tolerance 0.02); inl80_pct 0.74208 to 0.74636 (+0.0043, tolerance 0.02); gain_mv_per_fc 11.562 to 11.549 (-0.1124 %, tolerance 0.2 %)
     - 276.9 to 64.2

Every figure moved less than its tolerance.

4 Runs
------

Each part of ``make compare`` and the sources it ran on:

- lean/pulse: sources of commit fca1ee6-dirty, 2026-12-24.
- lean/noise: sources of commit fca1ee6-dirty, 2026-12-24.
- lean/function: sources of commit fca1ee6-dirty, 2026-12-24.
- full/pulse: sources of commit fca1ee6-dirty, 2026-12-24.
- full/noise: sources of commit fca1ee6-dirty, 2026-12-24.
- full/function: sources of commit fca1ee6-dirty, 2026-12-24.
- schematic/pulse: sources of commit fca1ee6-dirty, 2026-12-24.
- schematic/noise: sources of commit fca1ee6-dirty, 2026-12-24.
- steps: sources of commit fca1ee6-dirty, 2026-12-24.

The CPU seconds were taken while other runs shared the machine's cores; they compare runs of
one table, not machines.
