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

These runs were made on 2026-12-23 by ``make crossings``, with the extracted core, on the sources of commit c7947a5.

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
     - 104.075
     - 0
     - 10.4187
     - 9.4661266457e+00
   * - ss_bcs_hot
     - 92.3788
     - 0
     - 11.2133
     - 9.4137349037e+00
   * - ff_wcs_cold
     - 109.997
     - 0
     - 9.88534
     - 1.1429606751e+01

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
     - 83.195
     - 13.6956
     - 72.2844
     - 9.07708
   * - ss_bcs_hot
     - 85.0615
     - 11.9753
     - 64.8746
     - 9.31176
   * - ff_wcs_cold
     - 78.6022
     - 18.8738
     - 87.0255
     - 12.5453

Every row that this run judged was met.

Start-up
--------

``signoff sim benches/crossings.toml startup --corner ff_hot,ss_bcs_hot,ff_wcs_cold --samples 0 -j 5 --out build/crossings/02_startup -D core_layout=build/layout/core.gds -D core_schematic=build/cells/bare/core.spice`` exited with 0.

.. list-table::
   :header-rows: 1

   * - corner
     - settle_us
     - probe_mv
     - ringing_swings
   * - ff_hot
     - 68.5103
     - 51.3182
     - 1
   * - ss_bcs_hot
     - 73.8772
     - 55.2078
     - 1
   * - ff_wcs_cold
     - 75.9236
     - 49.1126
     - 1

Every row that this run judged was met.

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
     - 0.413417
     - 1
     - 3.10937
   * - ss_bcs_hot
     - 0
     - 0.647016
     - 1
     - 2.96865
   * - ff_wcs_cold
     - 0
     - 0.0371463
     - 1
     - 3.59937

Every row that this run judged was met.

Function at the largest ihyst, 5 uA, and the least threshold there, vth = vref + 37 mV
--------------------------------------------------------------------------------------

``signoff sim benches/crossings.toml function --corner tt,ss_hot,ss_cold,ff_cold,ff_hot,ss_bcs_hot,ff_wcs_cold --samples 0 -j 5 --out build/crossings/04_function --at ihyst_a=5e-6 --at thr=0.037 -D core_layout=build/layout/core.gds -D core_schematic=build/cells/bare/core.spice`` exited with 0.

.. list-table::
   :header-rows: 1

   * - corner
     - errors
     - recovery_pct
     - near_pulses
     - near_margin_mv
   * - tt
     - 0
     - 0.0681578
     - 1
     - 3.03566
   * - ss_hot
     - 0
     - 0.107862
     - 1
     - 2.98307
   * - ss_cold
     - 0
     - 0.0391128
     - 1
     - 3.12782
   * - ff_cold
     - 0
     - 0.103677
     - 1
     - 3.07947
   * - ff_hot
     - 0
     - 0.377996
     - 1
     - 2.97441
   * - ss_bcs_hot
     - 0
     - 0.64679
     - 1
     - 2.94821
   * - ff_wcs_cold
     - 0
     - 0.0435586
     - 1
     - 3.59296

Every row that this run judged was met.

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
     - 0.0627045
     - 1
     - 3.50461
   * - ss_hot
     - 0
     - 0.105559
     - 1
     - 3.34052
   * - ss_cold
     - 0
     - 0.0393292
     - 1
     - 3.39821
   * - ff_cold
     - 0
     - 0.0906429
     - 1
     - 3.71307
   * - ff_hot
     - 0
     - 0.305713
     - 1
     - 3.41682
   * - ss_bcs_hot
     - 0
     - 0.180403
     - 1
     - 3.24603
   * - ff_wcs_cold
     - 0
     - 0.0328275
     - 1
     - 3.35244

Every row that this run judged was met.

Function with 1 nA of leakage into in
-------------------------------------

``signoff sim benches/crossings.toml function --corner tt,ss_hot,ss_cold,ff_cold,ff_hot,ss_bcs_hot,ff_wcs_cold --samples 0 -j 5 --out build/crossings/06_function --at ileak=-1e-9 -D core_layout=build/layout/core.gds -D core_schematic=build/cells/bare/core.spice`` exited with 0.

.. list-table::
   :header-rows: 1

   * - corner
     - errors
     - recovery_pct
     - near_pulses
     - near_margin_mv
   * - tt
     - 0
     - 0.112782
     - 1
     - 3.46593
   * - ss_hot
     - 0
     - 0.176686
     - 1
     - 3.3192
   * - ss_cold
     - 0
     - 0.0696685
     - 1
     - 3.42801
   * - ff_cold
     - 0
     - 0.144912
     - 1
     - 3.63442
   * - ff_hot
     - 0
     - 0.543705
     - 1
     - 3.33906
   * - ss_bcs_hot
     - 0
     - 1.0232
     - 1
     - 2.98442
   * - ff_wcs_cold
     - 0
     - 0.0518133
     - 1
     - 3.4506

Every row that this run judged was met.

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
     - 0.592726
     - 1.46077
     - 2.31123
     - 0.257727
   * - ss_hot
     - 0.695954
     - 1.02722
     - 2.0084
     - 0.285226
   * - ss_cold
     - 0.623242
     - 1.07619
     - 1.96131
     - 0.261881
   * - ff_cold
     - 0.520332
     - 1.86265
     - 2.62719
     - 0.244211
   * - ff_hot
     - 0.621145
     - 1.2487
     - 2.13742
     - 0.267577
   * - ss_bcs_hot
     - 0.560882
     - 1.21356
     - 2.00811
     - 0.233665
   * - ff_wcs_cold
     - 0.652243
     - 1.69074
     - 2.62724
     - 0.284255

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
     - 124.001
     - 0
     - 9.88268

Every row that this run judged was met.
