.. ---------------------------------------------------------------------------
.. crossings.rst    runs outside the sign-off corners
.. ---------------------------------------------------------------------------
.. Written by tools/crossings.py (make crossings); do not edit by hand.

Crossings
=========

The crossings are ff transistors at 3.0 V and 85 C (ff_hot, typical passives), ss transistors with bcs
passives at 3.0 V and 85 C (ss_bcs_hot), and ff transistors with wcs passives at 3.6 V and -20 C
(ff_wcs_cold). The shaper and the discriminator are schematics with their estimated wire loads in
every run. A figure shown as 'no figure' was not printed by its run, which then failed.

Schematic core
**************

These runs were made on 2026-12-23 by ``make crossings NETLIST=schematic``, with the core schematic and its estimated wire loads (cells/core.spice), on the sources of commit 7094ed2.

Pulse
-----

``signoff sim benches/crossings.toml pulse --corner ff_hot,ss_bcs_hot,ff_wcs_cold --samples 0 -j 6 --out build/crossings/00_pulse --schematic`` exited with 0.

.. list-table::
   :header-rows: 1

   * - corner
     - peaking_ns
     - undershoot_pct
     - gain_mv_per_fc
     - power_mw
   * - ff_hot
     - 106.043
     - 0.000492087
     - 11.0008
     - 9.3879915401e+00
   * - ss_bcs_hot
     - 94.0145
     - 0.000426222
     - 12.0396
     - 9.3386558278e+00
   * - ff_wcs_cold
     - 111.616
     - 6.48758e-05
     - 10.3839
     - 1.1344376798e+01

Every row that this run judged was met.

Stability
---------

``signoff sim benches/crossings.toml stability --corner ff_hot,ss_bcs_hot,ff_wcs_cold --samples 0 -j 6 --out build/crossings/01_stability --schematic`` exited with 0.

.. list-table::
   :header-rows: 1

   * - corner
     - csa_pm_deg
     - csa_crossover_mhz
     - shaper_pm_deg
     - shaper_crossover_mhz
   * - ff_hot
     - 89.9256
     - 12.0423
     - 72.44
     - 9.06558
   * - ss_bcs_hot
     - 90.2621
     - 10.8044
     - 65.1466
     - 9.29905
   * - ff_wcs_cold
     - 86.2113
     - 16.6358
     - 87.1736
     - 12.5429

Every row that this run judged was met.

Start-up
--------

``signoff sim benches/crossings.toml startup --corner ff_hot,ss_bcs_hot,ff_wcs_cold --samples 0 -j 6 --out build/crossings/02_startup --schematic`` exited with 0.

.. list-table::
   :header-rows: 1

   * - corner
     - settle_us
     - probe_mv
     - ringing_swings
   * - ff_hot
     - 70.1181
     - 54.0357
     - 1
   * - ss_bcs_hot
     - 65.6354
     - 59.3347
     - 1
   * - ff_wcs_cold
     - 84.6472
     - 51.4856
     - 1

Every row that this run judged was met.

Function, ihyst 1 uA, vth = vref + 30 mV
----------------------------------------

``signoff sim benches/crossings.toml function --corner ff_hot,ss_bcs_hot,ff_wcs_cold --samples 0 -j 6 --out build/crossings/03_function --schematic`` exited with 0.

.. list-table::
   :header-rows: 1

   * - corner
     - errors
     - recovery_pct
     - near_pulses
     - near_margin_mv
   * - ff_hot
     - 0
     - 0.0498153
     - 1
     - 3.077
   * - ss_bcs_hot
     - 0
     - 0.036657
     - 1
     - 2.8878
   * - ff_wcs_cold
     - 0
     - 0.371272
     - 1
     - 3.5728

Every row that this run judged was met.

Function at the largest ihyst, 5 uA, and the least threshold there, vth = vref + 37 mV
--------------------------------------------------------------------------------------

``signoff sim benches/crossings.toml function --corner tt,ss_hot,ss_cold,ff_cold,ff_hot,ss_bcs_hot,ff_wcs_cold --samples 0 -j 6 --out build/crossings/04_function --at ihyst_a=5e-6 --at thr=0.037 --schematic`` exited with 0.

.. list-table::
   :header-rows: 1

   * - corner
     - errors
     - recovery_pct
     - near_pulses
     - near_margin_mv
   * - tt
     - 0
     - 0.0583849
     - 1
     - 2.99902
   * - ss_hot
     - 0
     - 0.047391
     - 1
     - 2.98955
   * - ss_cold
     - 0
     - 0.015386
     - 1
     - 3.08552
   * - ff_cold
     - 0
     - 0.0812644
     - 1
     - 3.03827
   * - ff_hot
     - 0
     - 0.0396845
     - 1
     - 2.98839
   * - ss_bcs_hot
     - 0
     - 0.0373783
     - 1
     - 2.93576
   * - ff_wcs_cold
     - 0
     - 0.366408
     - 1
     - 3.5561

Every row that this run judged was met.

Function with 1 nA of leakage out of in
---------------------------------------

``signoff sim benches/crossings.toml function --corner tt,ss_hot,ss_cold,ff_cold,ff_hot,ss_bcs_hot,ff_wcs_cold --samples 0 -j 6 --out build/crossings/05_function --at ileak=1e-9 --schematic`` exited with 0.

.. list-table::
   :header-rows: 1

   * - corner
     - errors
     - recovery_pct
     - near_pulses
     - near_margin_mv
   * - tt
     - 0
     - 0.0364061
     - 1
     - 3.49766
   * - ss_hot
     - 0
     - 0.0581031
     - 1
     - 3.33399
   * - ss_cold
     - 0
     - 0.0254793
     - 1
     - 3.39088
   * - ff_cold
     - 0
     - 0.0581405
     - 1
     - 3.66333
   * - ff_hot
     - 0
     - 0.0131207
     - 1
     - 3.4042
   * - ss_bcs_hot
     - 0
     - 0.049174
     - 1
     - 3.17117
   * - ff_wcs_cold
     - 0
     - 0.278907
     - 1
     - 3.33633

Every row that this run judged was met.

Function with 1 nA of leakage into in
-------------------------------------

``signoff sim benches/crossings.toml function --corner tt,ss_hot,ss_cold,ff_cold,ff_hot,ss_bcs_hot,ff_wcs_cold --samples 0 -j 6 --out build/crossings/06_function --at ileak=-1e-9 --schematic`` exited with 0.

.. list-table::
   :header-rows: 1

   * - corner
     - errors
     - recovery_pct
     - near_pulses
     - near_margin_mv
   * - tt
     - 0
     - 0.0976863
     - 1
     - 3.47984
   * - ss_hot
     - 0
     - 0.0211038
     - 1
     - 3.29019
   * - ss_cold
     - 0
     - 0.00355805
     - 1
     - 3.42311
   * - ff_cold
     - 0
     - 0.113162
     - 1
     - 3.63728
   * - ff_hot
     - 0
     - 0.121275
     - 1
     - 3.34156
   * - ss_bcs_hot
     - 0
     - 0.028914
     - 1
     - 2.94387
   * - ff_wcs_cold
     - 0
     - 0.499733
     - 1
     - 3.43969

Every row that this run judged was met.

Discriminator trip on a slow ramp (2 edges is a clean trip and release)
-----------------------------------------------------------------------

``signoff sim benches/crossings.toml hysteresis --corner tt,ss_hot,ss_cold,ff_cold,ff_hot,ss_bcs_hot,ff_wcs_cold --samples 0 -j 6 --out build/crossings/07_hysteresis --schematic`` exited with 0.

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
     - -2.445000000e-01
     - 4.1838000000e+00
     - 2.0000000000e+00
     - 2.0400000000e+01
     - 2.0000000000e+00
     - 2.0000000000e+00
   * - ss_hot
     - 4.2000000001e-03
     - 4.9142000000e+00
     - 2.0000000000e+00
     - 2.3694900000e+01
     - 2.0000000000e+00
     - 2.0000000000e+00
   * - ss_cold
     - -2.285000000e-01
     - 3.9621000000e+00
     - 2.0000000000e+00
     - 1.9012100000e+01
     - 2.0000000000e+00
     - 2.0000000000e+00
   * - ff_cold
     - -4.822000000e-01
     - 3.5919000000e+00
     - 2.0000000000e+00
     - 1.7722100000e+01
     - 2.0000000000e+00
     - 4.0000000000e+00
   * - ff_hot
     - -1.920000000e-01
     - 4.6179000000e+00
     - 2.0000000000e+00
     - 2.2513000000e+01
     - 2.0000000000e+00
     - 2.0000000000e+00
   * - ss_bcs_hot
     - -7.000000000e-03
     - 4.8908000000e+00
     - 2.0000000000e+00
     - 2.3669200000e+01
     - 2.0000000000e+00
     - 2.0000000000e+00
   * - ff_wcs_cold
     - -4.719000000e-01
     - 3.6117000000e+00
     - 2.0000000000e+00
     - 1.7753100000e+01
     - 2.0000000000e+00
     - 4.0000000000e+00

This run judged no row.

Restore trip against the csa_out baseline and ceiling
-----------------------------------------------------

``signoff sim benches/crossings.toml trip --corner tt,ss_hot,ss_cold,ff_cold,ff_hot,ss_bcs_hot,ff_wcs_cold --samples 0 -j 6 --out build/crossings/08_trip --schematic`` exited with 0.

.. list-table::
   :header-rows: 1

   * - corner
     - baseline_v
     - trip_above_baseline_v
     - ceiling_v
     - trip_below_ceiling_v
   * - tt
     - 0.599666
     - 1.44006
     - 2.3125
     - 0.272776
   * - ss_hot
     - 0.682159
     - 1.01788
     - 2.00885
     - 0.308808
   * - ss_cold
     - 0.631944
     - 1.04721
     - 1.96173
     - 0.282584
   * - ff_cold
     - 0.527894
     - 1.85899
     - 2.62968
     - 0.242799
   * - ff_hot
     - 0.626336
     - 1.22646
     - 2.13836
     - 0.285567
   * - ss_bcs_hot
     - 0.547816
     - 1.20869
     - 2.00861
     - 0.252111
   * - ff_wcs_cold
     - 0.662807
     - 1.6709
     - 2.62953
     - 0.295825

This run judged no row.

Pulse at ss_hot with the largest aout load of the pin table
-----------------------------------------------------------

``signoff sim benches/crossings.toml pulse --corner ss_hot --samples 0 -j 6 --out build/crossings/09_pulse --at caout=2p --schematic`` exited with 0.

.. list-table::
   :header-rows: 1

   * - corner
     - peaking_ns
     - undershoot_pct
     - gain_mv_per_fc
   * - ss_hot
     - 125.797
     - 0
     - 10.4148

Every row that this run judged was met.
Extracted core
**************

These runs were made on 2026-12-23 by ``make crossings``, with the extracted core, on the sources of commit c7d9fb9.

Pulse
-----

``signoff sim benches/crossings.toml pulse --corner ff_hot,ss_bcs_hot,ff_wcs_cold --samples 0 -j 5 --out build/crossings/00_pulse -D core_layout=build/layout/core.gds -D core_schematic=build/cells/bare/core.spice`` exited with 0.

.. list-table::
   :header-rows: 1

   * - corner
     - peaking_ns
     - undershoot_pct
     - gain_mv_per_fc
     - power_mw
   * - ff_hot
     - 104.809
     - 0
     - 9.67181
     - 9.4108906464e+00
   * - ss_bcs_hot
     - 93.143
     - 0
     - 10.45
     - 9.3603741027e+00
   * - ff_wcs_cold
     - 110.585
     - 0
     - 9.11732
     - 1.1360771151e+01

Every row that this run judged was met.

Stability
---------

``signoff sim benches/crossings.toml stability --corner ff_hot,ss_bcs_hot,ff_wcs_cold --samples 0 -j 5 --out build/crossings/01_stability -D core_layout=build/layout/core.gds -D core_schematic=build/cells/bare/core.spice`` exited with 0.

.. list-table::
   :header-rows: 1

   * - corner
     - csa_pm_deg
     - csa_crossover_mhz
     - shaper_pm_deg
     - shaper_crossover_mhz
   * - ff_hot
     - 83.5443
     - 13.4868
     - 71.409
     - 9.03585
   * - ss_bcs_hot
     - 85.3955
     - 11.7769
     - 63.8764
     - 9.30525
   * - ff_wcs_cold
     - 79.0196
     - 18.6059
     - 86.816
     - 12.4566

Every row that this run judged was met.

Start-up
--------

``signoff sim benches/crossings.toml startup --corner ff_hot,ss_bcs_hot,ff_wcs_cold --samples 0 -j 5 --out build/crossings/02_startup -D core_layout=build/layout/core.gds -D core_schematic=build/cells/bare/core.spice`` exited with 1.

.. list-table::
   :header-rows: 1

   * - corner
     - settle_us
     - probe_mv
     - ringing_swings
   * - ff_hot
     - 73.1368
     - 47.5742
     - 1
   * - ss_bcs_hot
     - 68.1003
     - 51.3937
     - 2
   * - ff_wcs_cold
     - 89.2832
     - 45.1884
     - 1

Rows missed or not measured in this run:

- ``row startup_ringing, missed on the schematic: 2 swings (at most 1) at ss_bcs_hot; 3 values from 1 to 2, 1 outside``

Function, ihyst 1 uA, vth = vref + 30 mV
----------------------------------------

``signoff sim benches/crossings.toml function --corner ff_hot,ss_bcs_hot,ff_wcs_cold --samples 0 -j 5 --out build/crossings/03_function -D core_layout=build/layout/core.gds -D core_schematic=build/cells/bare/core.spice`` exited with 0.

.. list-table::
   :header-rows: 1

   * - corner
     - errors
     - recovery_pct
     - near_pulses
     - near_margin_mv
   * - ff_hot
     - 0
     - 0.280832
     - 1
     - 3.19097
   * - ss_bcs_hot
     - 0
     - 0.157639
     - 1
     - 2.98309
   * - ff_wcs_cold
     - 0
     - 0.0116395
     - 1
     - 3.61928

Every row that this run judged was met.

Function at the largest ihyst, 5 uA, and the least threshold there, vth = vref + 37 mV
--------------------------------------------------------------------------------------

``signoff sim benches/crossings.toml function --corner tt,ss_hot,ss_cold,ff_cold,ff_hot,ss_bcs_hot,ff_wcs_cold --samples 0 -j 5 --out build/crossings/04_function --at ihyst_a=5e-6 --at thr=0.037 -D core_layout=build/layout/core.gds -D core_schematic=build/cells/bare/core.spice`` exited with 1.

.. list-table::
   :header-rows: 1

   * - corner
     - errors
     - recovery_pct
     - near_pulses
     - near_margin_mv
   * - tt
     - 0
     - 0.0794598
     - 1
     - 3.01059
   * - ss_hot
     - 1
     - 0.148005
     - 1
     - 2.96194
   * - ss_cold
     - 1
     - 0.0829748
     - 1
     - 3.09533
   * - ff_cold
     - 0
     - 0.09117
     - 1
     - 3.10531
   * - ff_hot
     - 1
     - 0.264889
     - 1
     - 2.92385
   * - ss_bcs_hot
     - 0
     - 0.140004
     - 1
     - 2.9265
   * - ff_wcs_cold
     - 1
     - 0.00520105
     - 1
     - 3.59254

Rows missed or not measured in this run:

- ``row function_typical, missed on the schematic: 1 wrong decisions (at most 0) at ss_hot ihyst_a=5e-06 thr=0.037; 7 values from 0 to 1, 4 outside``
- ``row function, missed on the schematic: 1 wrong decisions (at most 0) at ss_hot ihyst_a=5e-06 thr=0.037; 7 values from 0 to 1, 4 outside``
- ``row function_hysteresis_max, missed on the schematic: 1 wrong decisions (at most 0) at ss_hot ihyst_a=5e-06 thr=0.037; 7 values from 0 to 1, 4 outside``
- ``row function_threshold_min, missed on the schematic: 1 wrong decisions (at most 0) at ss_hot ihyst_a=5e-06 thr=0.037; 7 values from 0 to 1, 4 outside``

Function with 1 nA of leakage out of in
---------------------------------------

``signoff sim benches/crossings.toml function --corner tt,ss_hot,ss_cold,ff_cold,ff_hot,ss_bcs_hot,ff_wcs_cold --samples 0 -j 5 --out build/crossings/05_function --at ileak=1e-9 -D core_layout=build/layout/core.gds -D core_schematic=build/cells/bare/core.spice`` exited with 0.

.. list-table::
   :header-rows: 1

   * - corner
     - errors
     - recovery_pct
     - near_pulses
     - near_margin_mv
   * - tt
     - 0
     - 0.0769555
     - 1
     - 3.51281
   * - ss_hot
     - 0
     - 0.139078
     - 1
     - 3.34175
   * - ss_cold
     - 0
     - 0.0801442
     - 1
     - 3.38958
   * - ff_cold
     - 0
     - 0.0861369
     - 1
     - 3.69512
   * - ff_hot
     - 0
     - 0.24464
     - 1
     - 3.41076
   * - ss_bcs_hot
     - 0
     - 0.0429231
     - 1
     - 3.24259
   * - ff_wcs_cold
     - 0
     - 0.00322704
     - 1
     - 3.3482

Every row that this run judged was met.

Function with 1 nA of leakage into in
-------------------------------------

``signoff sim benches/crossings.toml function --corner tt,ss_hot,ss_cold,ff_cold,ff_hot,ss_bcs_hot,ff_wcs_cold --samples 0 -j 5 --out build/crossings/06_function --at ileak=-1e-9 -D core_layout=build/layout/core.gds -D core_schematic=build/cells/bare/core.spice`` exited with 1.

.. list-table::
   :header-rows: 1

   * - corner
     - errors
     - recovery_pct
     - near_pulses
     - near_margin_mv
   * - tt
     - 0
     - 0.0980194
     - 1
     - 3.47503
   * - ss_hot
     - 0
     - 0.183338
     - 1
     - 3.34236
   * - ss_cold
     - 0
     - 0.101155
     - 1
     - 3.41968
   * - ff_cold
     - 0
     - 0.10416
     - 1
     - 3.67232
   * - ff_hot
     - 0
     - 0.34993
     - 1
     - 3.36782
   * - ss_bcs_hot
     - 0
     - 0.54348
     - 1
     - 3.02676
   * - ff_wcs_cold
     - 0
     - 0.0300776
     - 1
     - 3.45366

Rows missed or not measured in this run:

- ``row function_hysteresis_max, missed on the schematic: 1 wrong decisions (at most 0) at ss_hot ihyst_a=5e-06 ileak=-1e-09 thr=0.035; 7 values from 0 to 1, 4 outside``

Discriminator trip on a slow ramp (2 edges is a clean trip and release)
-----------------------------------------------------------------------

``signoff sim benches/crossings.toml hysteresis --corner tt,ss_hot,ss_cold,ff_cold,ff_hot,ss_bcs_hot,ff_wcs_cold --samples 0 -j 5 --out build/crossings/07_hysteresis -D core_layout=build/layout/core.gds -D core_schematic=build/cells/bare/core.spice`` exited with 0.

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
     - -2.445000000e-01
     - 4.1838000000e+00
     - 2.0000000000e+00
     - 2.0400000000e+01
     - 2.0000000000e+00
     - 2.0000000000e+00
   * - ss_hot
     - 4.2000000001e-03
     - 4.9142000000e+00
     - 2.0000000000e+00
     - 2.3694900000e+01
     - 2.0000000000e+00
     - 2.0000000000e+00
   * - ss_cold
     - -2.285000000e-01
     - 3.9621000000e+00
     - 2.0000000000e+00
     - 1.9012100000e+01
     - 2.0000000000e+00
     - 2.0000000000e+00
   * - ff_cold
     - -4.822000000e-01
     - 3.5919000000e+00
     - 2.0000000000e+00
     - 1.7722100000e+01
     - 2.0000000000e+00
     - 4.0000000000e+00
   * - ff_hot
     - -1.920000000e-01
     - 4.6179000000e+00
     - 2.0000000000e+00
     - 2.2513000000e+01
     - 2.0000000000e+00
     - 2.0000000000e+00
   * - ss_bcs_hot
     - -7.000000000e-03
     - 4.8908000000e+00
     - 2.0000000000e+00
     - 2.3669200000e+01
     - 2.0000000000e+00
     - 2.0000000000e+00
   * - ff_wcs_cold
     - -4.719000000e-01
     - 3.6117000000e+00
     - 2.0000000000e+00
     - 1.7753100000e+01
     - 2.0000000000e+00
     - 4.0000000000e+00

This run judged no row.

Restore trip against the csa_out baseline and ceiling
-----------------------------------------------------

``signoff sim benches/crossings.toml trip --corner tt,ss_hot,ss_cold,ff_cold,ff_hot,ss_bcs_hot,ff_wcs_cold --samples 0 -j 5 --out build/crossings/08_trip -D core_layout=build/layout/core.gds -D core_schematic=build/cells/bare/core.spice`` exited with 0.

.. list-table::
   :header-rows: 1

   * - corner
     - baseline_v
     - trip_above_baseline_v
     - ceiling_v
     - trip_below_ceiling_v
   * - tt
     - 0.592708
     - 1.54944
     - 2.31124
     - 0.169088
   * - ss_hot
     - 0.696037
     - 1.11247
     - 2.00845
     - 0.199934
   * - ss_cold
     - 0.623225
     - 1.17638
     - 1.96134
     - 0.161731
   * - ff_cold
     - 0.520314
     - 1.95109
     - 2.62724
     - 0.155836
   * - ff_hot
     - 0.621128
     - 1.32606
     - 2.13747
     - 0.190284
   * - ss_bcs_hot
     - 0.560938
     - 1.2765
     - 2.00816
     - 0.170718
   * - ff_wcs_cold
     - 0.652225
     - 1.80633
     - 2.62729
     - 0.16873

This run judged no row.

Pulse at ss_hot with the largest aout load of the pin table
-----------------------------------------------------------

``signoff sim benches/crossings.toml pulse --corner ss_hot --samples 0 -j 5 --out build/crossings/09_pulse --at caout=2p -D core_layout=build/layout/core.gds -D core_schematic=build/cells/bare/core.spice`` exited with 0.

.. list-table::
   :header-rows: 1

   * - corner
     - peaking_ns
     - undershoot_pct
     - gain_mv_per_fc
   * - ss_hot
     - 124.751
     - 0
     - 9.14392

Every row that this run judged was met.
