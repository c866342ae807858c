.. ---------------------------------------------------------------------------
.. crossings.rst    runs outside the sign-off corners
.. ---------------------------------------------------------------------------
.. Written by tools/crossings.py (make crossings); do not edit by hand.

Crossings
=========

The crossings are ff transistors at 3.0 V and 85 C (ff_hot, typical passives), ss transistors with bcs
passives at 3.0 V and 85 C (ss_bcs_hot), and ff transistors with wcs passives at 3.6 V and -20 C
(ff_wcs_cold). The shaper and the discriminator are schematics with their estimated wire loads in
every run. A figure shown as 'no figure' was not printed by its run, which then failed. The
startup bench probes the drawn core's flat net name xconveyor_restore_gate, so it cannot run on the
core's schematic.

Schematic core
**************

These runs were made on 2026-12-23 by ``make crossings NETLIST=schematic``, with the core schematic that LVS compares (no estimated wire loads).

Pulse
-----

``signoff sim benches/crossings.toml pulse --corner ff_hot,ss_bcs_hot,ff_wcs_cold --samples 0 -j 8 --out build/crossings/00_pulse --schematic`` exited with 0.

.. list-table::
   :header-rows: 1

   * - corner
     - peaking_ns
     - undershoot_pct
     - gain_mv_per_fc
     - power_mw
   * - ff_hot
     - 105.619
     - 0.000489131
     - 11.0544
     - 9.3759345401e+00
   * - ss_bcs_hot
     - 93.6052
     - 0.000423389
     - 12.1072
     - 9.3272018278e+00
   * - ff_wcs_cold
     - 111.244
     - 6.85312e-05
     - 10.4279
     - 1.1329069598e+01

Every row that this run judged was met.

Stability
---------

``signoff sim benches/crossings.toml stability --corner ff_hot,ss_bcs_hot,ff_wcs_cold --samples 0 -j 8 --out build/crossings/01_stability --schematic`` exited with 0.

.. list-table::
   :header-rows: 1

   * - corner
     - csa_pm_deg
     - csa_crossover_mhz
     - shaper_pm_deg
     - shaper_crossover_mhz
   * - ff_hot
     - no figure
     - no figure
     - no figure
     - no figure
   * - ss_bcs_hot
     - 90.1147
     - 11.0905
     - 65.1684
     - 9.30313
   * - ff_wcs_cold
     - 86.0861
     - 17.164
     - 87.1414
     - 12.5471

Rows missed or not measured in this run:

- ``row csa_stability, not measured: 1 of 3 runs gave no value: at ff_hot, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 5 more; see build/crossings/01_stability/spec/stability/ff_hot/run.log``
- ``row shaper_stability, not measured: 1 of 3 runs gave no value: at ff_hot, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 5 more; see build/crossings/01_stability/spec/stability/ff_hot/run.log``

Start-up
--------

``signoff sim benches/crossings.toml startup --corner ff_hot,ss_bcs_hot,ff_wcs_cold --samples 0 -j 8 --out build/crossings/02_startup --schematic`` exited with 0.

.. list-table::
   :header-rows: 1

   * - corner
     - settle_us
     - probe_mv
     - ringing_swings
   * - ff_hot
     - no figure
     - no figure
     - no figure
   * - ss_bcs_hot
     - no figure
     - no figure
     - no figure
   * - ff_wcs_cold
     - no figure
     - no figure
     - no figure

Rows missed or not measured in this run:

- ``row startup, not measured: 3 of 3 runs gave no value: at ff_hot, ngspice: Error: no such vector xchannel.xcore.xconveyor_restore_gate; see build/crossings/02_startup/spec/startup/ff_hot/run.log``
- ``row startup_ringing, not measured: 3 of 3 runs gave no value: at ff_hot, ngspice: Error: no such vector xchannel.xcore.xconveyor_restore_gate; see build/crossings/02_startup/spec/startup/ff_hot/run.log``

Function, ihyst 1 uA, vth = vref + 30 mV
----------------------------------------

``signoff sim benches/crossings.toml function --corner ff_hot,ss_bcs_hot,ff_wcs_cold --samples 0 -j 8 --out build/crossings/03_function --schematic`` exited with 0.

.. list-table::
   :header-rows: 1

   * - corner
     - errors
     - recovery_pct
     - near_pulses
     - near_margin_mv
   * - ff_hot
     - 0
     - 0.400913
     - 1
     - 6.62955
   * - ss_bcs_hot
     - 0
     - 0.193236
     - 1
     - 10.032
   * - ff_wcs_cold
     - 0
     - 0.0298151
     - 1
     - 5.23196

Every row that this run judged was met.

Function at the largest ihyst, 5 uA, and the least threshold there, vth = vref + 37 mV
--------------------------------------------------------------------------------------

``signoff sim benches/crossings.toml function --corner tt,ss_hot,ss_cold,ff_cold,ff_hot,ss_bcs_hot,ff_wcs_cold --samples 0 -j 8 --out build/crossings/04_function --at ihyst_a=5e-6 --at thr=0.037 --schematic`` was stopped before it ended; the figures are those of its runs that finished.

.. list-table::
   :header-rows: 1

   * - corner
     - errors
     - recovery_pct
     - near_pulses
     - near_margin_mv
   * - tt
     - no figure
     - no figure
     - no figure
     - no figure
   * - ss_hot
     - 0
     - 0.224268
     - 1
     - 6.0171
   * - ss_cold
     - no figure
     - no figure
     - no figure
     - no figure
   * - ff_cold
     - 0
     - 0.0587152
     - 1
     - 11.2642
   * - ff_hot
     - no figure
     - no figure
     - no figure
     - no figure
   * - ss_bcs_hot
     - no figure
     - no figure
     - no figure
     - no figure
   * - ff_wcs_cold
     - 0
     - 0.0320159
     - 1
     - 5.60776

This run judged no row.

Function with 1 nA of leakage out of in
---------------------------------------

``signoff sim benches/crossings.toml function --corner tt,ss_hot,ss_cold,ff_cold,ff_hot,ss_bcs_hot,ff_wcs_cold --samples 0 -j 8 --out build/crossings/05_function --at ileak=1e-9 --schematic`` was stopped before it ended; the figures are those of its runs that finished.

.. list-table::
   :header-rows: 1

   * - corner
     - errors
     - recovery_pct
     - near_pulses
     - near_margin_mv
   * - tt
     - no figure
     - no figure
     - no figure
     - no figure
   * - ss_hot
     - no figure
     - no figure
     - no figure
     - no figure
   * - ss_cold
     - no figure
     - no figure
     - no figure
     - no figure
   * - ff_cold
     - no figure
     - no figure
     - no figure
     - no figure
   * - ff_hot
     - no figure
     - no figure
     - no figure
     - no figure
   * - ss_bcs_hot
     - no figure
     - no figure
     - no figure
     - no figure
   * - ff_wcs_cold
     - no figure
     - no figure
     - no figure
     - no figure

This run judged no row.

Function with 1 nA of leakage into in
-------------------------------------

``signoff sim benches/crossings.toml function --corner tt,ss_hot,ss_cold,ff_cold,ff_hot,ss_bcs_hot,ff_wcs_cold --samples 0 -j 8 --out build/crossings/06_function --at ileak=-1e-9 --schematic`` was stopped before it ended; the figures are those of its runs that finished.

.. list-table::
   :header-rows: 1

   * - corner
     - errors
     - recovery_pct
     - near_pulses
     - near_margin_mv
   * - tt
     - no figure
     - no figure
     - no figure
     - no figure
   * - ss_hot
     - no figure
     - no figure
     - no figure
     - no figure
   * - ss_cold
     - no figure
     - no figure
     - no figure
     - no figure
   * - ff_cold
     - no figure
     - no figure
     - no figure
     - no figure
   * - ff_hot
     - no figure
     - no figure
     - no figure
     - no figure
   * - ss_bcs_hot
     - no figure
     - no figure
     - no figure
     - no figure
   * - ff_wcs_cold
     - no figure
     - no figure
     - no figure
     - no figure

This run judged no row.

Discriminator trip on a slow ramp (2 edges is a clean trip and release)
-----------------------------------------------------------------------

``signoff sim benches/crossings.toml hysteresis --corner tt,ss_hot,ss_cold,ff_cold,ff_hot,ss_bcs_hot,ff_wcs_cold --samples 0 -j 8 --out build/crossings/07_hysteresis --schematic`` was stopped before it ended; the figures are those of its runs that finished.

.. list-table::
   :header-rows: 1

   * - corner
     - rise_mv
     - hyst_mv
     - edges
     - hyst_5ua_mv
     - edges_5ua
     - edges_half_least
   * - tt
     - no figure
     - no figure
     - no figure
     - no figure
     - no figure
     - no figure
   * - ss_hot
     - no figure
     - no figure
     - no figure
     - no figure
     - no figure
     - no figure
   * - ss_cold
     - no figure
     - no figure
     - no figure
     - no figure
     - no figure
     - no figure
   * - ff_cold
     - no figure
     - no figure
     - no figure
     - no figure
     - no figure
     - no figure
   * - ff_hot
     - no figure
     - no figure
     - no figure
     - no figure
     - no figure
     - no figure
   * - ss_bcs_hot
     - no figure
     - no figure
     - no figure
     - no figure
     - no figure
     - no figure
   * - ff_wcs_cold
     - no figure
     - no figure
     - no figure
     - no figure
     - no figure
     - no figure

This run judged no row.

Restore trip against the csa_out baseline and ceiling
-----------------------------------------------------

``signoff sim benches/crossings.toml trip --corner tt,ss_hot,ss_cold,ff_cold,ff_hot,ss_bcs_hot,ff_wcs_cold --samples 0 -j 8 --out build/crossings/08_trip --schematic`` was stopped before it ended; the figures are those of its runs that finished.

.. list-table::
   :header-rows: 1

   * - corner
     - baseline_v
     - trip_above_baseline_v
     - ceiling_v
     - trip_below_ceiling_v
   * - tt
     - no figure
     - no figure
     - no figure
     - no figure
   * - ss_hot
     - no figure
     - no figure
     - no figure
     - no figure
   * - ss_cold
     - no figure
     - no figure
     - no figure
     - no figure
   * - ff_cold
     - no figure
     - no figure
     - no figure
     - no figure
   * - ff_hot
     - no figure
     - no figure
     - no figure
     - no figure
   * - ss_bcs_hot
     - no figure
     - no figure
     - no figure
     - no figure
   * - ff_wcs_cold
     - no figure
     - no figure
     - no figure
     - no figure

This run judged no row.

Pulse at ss_hot with the largest aout load of the pin table
-----------------------------------------------------------

``signoff sim benches/crossings.toml pulse --corner ss_hot --samples 0 -j 8 --out build/crossings/09_pulse --at caout=5p --schematic`` was stopped before it ended; the figures are those of its runs that finished.

.. list-table::
   :header-rows: 1

   * - corner
     - peaking_ns
     - undershoot_pct
     - gain_mv_per_fc
   * - ss_hot
     - no figure
     - no figure
     - no figure

This run judged no row.
