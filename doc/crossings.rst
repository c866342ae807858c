.. ---------------------------------------------------------------------------
.. crossings.rst    runs outside the sign-off corners
.. ---------------------------------------------------------------------------
.. Written by tools/crossings.py (make crossings); do not edit by hand.

Crossings
=========

The crossings are ff transistors at 3.0 V and 85 C (ff_hot, typical passives), ss transistors with bcs
passives at 3.0 V and 85 C (ss_bcs_hot), and ff transistors with wcs passives at 3.6 V and -20 C
(ff_wcs_cold). In the part Drawn channel the core, the shaper and the discriminator are each the lean
extraction of its layout, with the straps between them as the channel's estimated loads. The part
Schematic core is kept from an earlier run on the sources that it names, with the core's schematic
and its estimated wire loads and the shaper and the discriminator as they stood then. A figure shown
as 'no figure' was not printed by its run, which then failed.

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
Drawn channel
*************

These runs were made on 2026-12-24 by ``make crossings``, with every block extracted, on the sources of commit 7839b4d.

Pulse
-----

``signoff sim benches/crossings.toml pulse --corner ff_hot,ss_bcs_hot,ff_wcs_cold --samples 0 -j 6 --out build/crossings/00_pulse`` exited with 0.

.. list-table::
   :header-rows: 1

   * - corner
     - peaking_ns
     - undershoot_pct
     - gain_mv_per_fc
     - power_mw
   * - ff_hot
     - 106.028
     - 0
     - 11.033
     - 9.5127699124e+00
   * - ss_bcs_hot
     - 94.5094
     - 0.0133078
     - 11.8168
     - 9.4594779766e+00
   * - ff_wcs_cold
     - 111.68
     - 0.0173478
     - 10.398
     - 1.1486766282e+01

Every row that this run judged was met.

Stability
---------

``signoff sim benches/crossings.toml stability --corner ff_hot,ss_bcs_hot,ff_wcs_cold --samples 0 -j 6 --out build/crossings/01_stability`` exited with 0.

.. list-table::
   :header-rows: 1

   * - corner
     - csa_pm_deg
     - csa_crossover_mhz
     - shaper_pm_deg
     - shaper_crossover_mhz
   * - ff_hot
     - 84.0209
     - 14.0559
     - 68.2745
     - 8.68755
   * - ss_bcs_hot
     - 85.8383
     - 12.5434
     - 60.1135
     - 8.89467
   * - ff_wcs_cold
     - 80.0844
     - 18.8759
     - 85.3417
     - 12.2195

Every row that this run judged was met.

Start-up
--------

``signoff sim benches/crossings.toml startup --corner ff_hot,ss_bcs_hot,ff_wcs_cold --samples 0 -j 6 --out build/crossings/02_startup`` exited with 0.

.. list-table::
   :header-rows: 1

   * - corner
     - settle_us
     - probe_mv
     - ringing_swings
   * - ff_hot
     - 72.3038
     - 54.5063
     - 1
   * - ss_bcs_hot
     - 72.1869
     - 58.4797
     - 1
   * - ff_wcs_cold
     - 75.324
     - 51.7678
     - 1

Every row that this run judged was met.

Function, ihyst 1 uA, vth = vref + 30 mV
----------------------------------------

``signoff sim benches/crossings.toml function --corner ff_hot,ss_bcs_hot,ff_wcs_cold --samples 0 -j 6 --out build/crossings/03_function`` exited with 0.

.. list-table::
   :header-rows: 1

   * - corner
     - errors
     - recovery_pct
     - near_pulses
     - near_margin_mv
   * - ff_hot
     - 0
     - 0.459304
     - 1
     - 2.95449
   * - ss_bcs_hot
     - 0
     - 0.969752
     - 1
     - 2.88406
   * - ff_wcs_cold
     - 0
     - 0.0283099
     - 1
     - 3.26096

Every row that this run judged was met.

Function at the largest ihyst, 5 uA, and the least threshold there, vth = vref + 37 mV
--------------------------------------------------------------------------------------

``signoff sim benches/crossings.toml function --corner tt,ss_hot,ss_cold,ff_cold,ff_hot,ss_bcs_hot,ff_wcs_cold --samples 0 -j 6 --out build/crossings/04_function --at ihyst_a=5e-6 --at thr=0.037`` exited with 0.

.. list-table::
   :header-rows: 1

   * - corner
     - errors
     - recovery_pct
     - near_pulses
     - near_margin_mv
   * - tt
     - 0
     - 0.127689
     - 1
     - 2.95539
   * - ss_hot
     - 0
     - 0.232465
     - 1
     - 2.93474
   * - ss_cold
     - 0
     - 0.0876615
     - 1
     - 3.00013
   * - ff_cold
     - 0
     - 0.159061
     - 1
     - 2.9505
   * - ff_hot
     - 0
     - 0.443695
     - 1
     - 2.91888
   * - ss_bcs_hot
     - 0
     - 0.945846
     - 1
     - 2.84856
   * - ff_wcs_cold
     - 0
     - 0.0263574
     - 1
     - 3.2187

Every row that this run judged was met.

Function with 1 nA of leakage out of in
---------------------------------------

``signoff sim benches/crossings.toml function --corner tt,ss_hot,ss_cold,ff_cold,ff_hot,ss_bcs_hot,ff_wcs_cold --samples 0 -j 6 --out build/crossings/05_function --at ileak=1e-9`` exited with 0.

.. list-table::
   :header-rows: 1

   * - corner
     - errors
     - recovery_pct
     - near_pulses
     - near_margin_mv
   * - tt
     - 0
     - 0.0996231
     - 1
     - 2.96199
   * - ss_hot
     - 0
     - 0.180656
     - 1
     - 2.96968
   * - ss_cold
     - 0
     - 0.0730715
     - 1
     - 3.03945
   * - ff_cold
     - 0
     - 0.133839
     - 1
     - 2.99488
   * - ff_hot
     - 0
     - 0.347738
     - 1
     - 2.93809
   * - ss_bcs_hot
     - 0
     - 1.0449
     - 1
     - 2.84582
   * - ff_wcs_cold
     - 0
     - 0.0126269
     - 1
     - 3.25739

Every row that this run judged was met.

Function with 1 nA of leakage into in
-------------------------------------

``signoff sim benches/crossings.toml function --corner tt,ss_hot,ss_cold,ff_cold,ff_hot,ss_bcs_hot,ff_wcs_cold --samples 0 -j 6 --out build/crossings/06_function --at ileak=-1e-9`` exited with 0.

.. list-table::
   :header-rows: 1

   * - corner
     - errors
     - recovery_pct
     - near_pulses
     - near_margin_mv
   * - tt
     - 0
     - 0.164673
     - 1
     - 2.94734
   * - ss_hot
     - 0
     - 0.413703
     - 1
     - 2.92585
   * - ss_cold
     - 0
     - 0.104489
     - 1
     - 2.99927
   * - ff_cold
     - 0
     - 0.198837
     - 1
     - 2.93473
   * - ff_hot
     - 0
     - 0.567311
     - 1
     - 2.88146
   * - ss_bcs_hot
     - 0
     - 1.41209
     - 1
     - 2.84496
   * - ff_wcs_cold
     - 0
     - 0.0458824
     - 1
     - 3.2196

Every row that this run judged was met.

Discriminator trip on a slow ramp (2 edges is a clean trip and release)
-----------------------------------------------------------------------

``signoff sim benches/crossings.toml hysteresis --corner tt,ss_hot,ss_cold,ff_cold,ff_hot,ss_bcs_hot,ff_wcs_cold --samples 0 -j 6 --out build/crossings/07_hysteresis`` exited with 0.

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
     - -4.343000000e-01
     - 3.6642000000e+00
     - 2.0000000000e+00
     - 1.7832200000e+01
     - 2.0000000000e+00
     - 2.0000000000e+00
   * - ss_hot
     - -2.322000000e-01
     - 4.2835000000e+00
     - 2.0000000000e+00
     - 2.0677200000e+01
     - 2.0000000000e+00
     - 2.0000000000e+00
   * - ss_cold
     - -3.953000000e-01
     - 3.4795000000e+00
     - 2.0000000000e+00
     - 1.6724700000e+01
     - 2.0000000000e+00
     - 2.0000000000e+00
   * - ff_cold
     - -6.408000000e-01
     - 3.1591000000e+00
     - 2.0000000000e+00
     - 1.5599300000e+01
     - 2.0000000000e+00
     - 2.0000000000e+00
   * - ff_hot
     - -4.250000000e-01
     - 4.0299000000e+00
     - 2.0000000000e+00
     - 1.9630500000e+01
     - 2.0000000000e+00
     - 2.0000000000e+00
   * - ss_bcs_hot
     - -2.322000000e-01
     - 4.2835000000e+00
     - 2.0000000000e+00
     - 2.0677200000e+01
     - 2.0000000000e+00
     - 2.0000000000e+00
   * - ff_wcs_cold
     - -6.408000000e-01
     - 3.1591000000e+00
     - 2.0000000000e+00
     - 1.5599300000e+01
     - 2.0000000000e+00
     - 2.0000000000e+00

This run judged no row.

Restore trip against the csa_out baseline and ceiling
-----------------------------------------------------

``signoff sim benches/crossings.toml trip --corner tt,ss_hot,ss_cold,ff_cold,ff_hot,ss_bcs_hot,ff_wcs_cold --samples 0 -j 6 --out build/crossings/08_trip`` exited with 0.

.. list-table::
   :header-rows: 1

   * - corner
     - baseline_v
     - trip_above_baseline_v
     - ceiling_v
     - trip_below_ceiling_v
   * - tt
     - 0.592522
     - 1.46165
     - 2.31122
     - 0.257051
   * - ss_hot
     - 0.676201
     - 1.04743
     - 2.00841
     - 0.284777
   * - ss_cold
     - 0.623059
     - 1.0772
     - 1.9613
     - 0.261039
   * - ff_cold
     - 0.520133
     - 1.86497
     - 2.62723
     - 0.242131
   * - ff_hot
     - 0.620949
     - 1.2491
     - 2.13739
     - 0.267335
   * - ss_bcs_hot
     - 0.543942
     - 1.23104
     - 2.0081
     - 0.233116
   * - ff_wcs_cold
     - 0.652002
     - 1.69147
     - 2.62723
     - 0.283757

This run judged no row.

Pulse at ss_hot with the largest aout load of the pin table
-----------------------------------------------------------

``signoff sim benches/crossings.toml pulse --corner ss_hot --samples 0 -j 6 --out build/crossings/09_pulse --at caout=2p`` exited with 0.

.. list-table::
   :header-rows: 1

   * - corner
     - peaking_ns
     - undershoot_pct
     - gain_mv_per_fc
   * - ss_hot
     - 126.107
     - 0.0101879
     - 10.3468

Every row that this run judged was met.
