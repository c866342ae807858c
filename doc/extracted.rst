.. ---------------------------------------------------------------------------
.. extracted.rst    the channel's rows on the extracted core
.. ---------------------------------------------------------------------------
.. Written by tools/extracted.py (make extracted); do not edit by hand.

The channel on the extracted core
=================================

These runs were made by ``make extracted``, outside CI: the channel's benches with the drawn
core's extraction (capacitance only) in place of its schematic; the shaper and the
discriminator are schematics with their estimated wire loads. The row model_agreement has no
bench yet and was not run. The row threshold_offset (the offset bench over 30 mismatch samples)
was not run on the extracted core: one sample took 9.2 minutes there; CI runs it on the core's
schematic.

Part corners: every bench of the channel but the offset bench, at the four corners, without mismatch
----------------------------------------------------------------------------------------------------

Run on 2026-12-23, on the sources of commit c22f1b8. signoff reported:
Not a sign-off. Schematic of shaper, discriminator; runs in build/extracted/spec

``signoff sim signoff/channel.toml pulse noise linearity rate function stability startup -D core_layout=build/layout/core.gds -D core_schematic=build/cells/bare/core.spice --samples 0 -j 3 --out build/extracted`` exited with 0.

.. list-table::
   :header-rows: 1

   * - row
     - verdict
     - worst value as signoff printed it
   * - enc
     - met
     - 563.197 e- rms (at most 900) at ss_hot; 4 values from 457.98 to 563.2
   * - inl
     - met
     - 0.731045 % of full scale (at most 1) at ff_cold; 4 values from 0.50145 to 0.73104
   * - peaking_time
     - met
     - 82.7663 ns (at least 70, at most 140) at ff_cold; 4 values from 82.766 to 119.31
   * - undershoot
     - met
     - 0 % of peak (at most 2) at tt; 4 values from 0 to 0
   * - baseline_shift
     - met
     - 0.0423937 % of peak (at most 3) at ss_hot; 4 values from 0.017016 to 0.042394
   * - power
     - met
     - 10.41093 mW (at most 13) at tt
   * - function_typical
     - met
     - 0 wrong decisions (at most 0) at tt
   * - function
     - met
     - 0 wrong decisions (at most 0) at tt; 4 values from 0 to 0
   * - csa_stability
     - met
     - 77.8894 deg (at least 45) at ss_cold; 4 values from 77.889 to 82.757
   * - shaper_stability
     - met
     - 73.3951 deg (at least 45) at ff_cold; 4 values from 73.395 to 86.285
   * - startup
     - met
     - 74.5873 us (at most 100) at ff_cold; 4 values from 73.134 to 74.587
   * - enc_stretch
     - met
     - 563.197 e- rms (at most 650) at ss_hot; 4 values from 457.98 to 563.2
   * - inl_80fc
     - met
     - 0.74155 % of full scale (at most 1) at ff_cold; 4 values from 0.61923 to 0.74155
   * - overload_recovery
     - met
     - 0.118957 % (at most 10) at ss_hot; 4 values from 0.056559 to 0.11896
   * - function_hysteresis_max
     - met
     - 0 wrong decisions (at most 0) at tt ihyst_a=5e-06 thr=0.035; 4 values from 0 to 0
   * - function_threshold_min
     - met
     - 0 wrong decisions (at most 0) at tt ihyst_a=1e-06 thr=0.015; 4 values from 0 to 0
   * - function_near_threshold
     - met
     - 1 dout pulses (at least 1, at most 1) at tt; 4 values from 1 to 1
   * - startup_ringing
     - met
     - 1 swings (at most 1) at tt; 4 values from 1 to 1

Every row that this part judged was met.

Part mismatch: the pulse bench at tt over 30 fixed-seed mismatch samples, for the row undershoot_mismatch
---------------------------------------------------------------------------------------------------------

Run on 2026-12-23, on the sources of commit c22f1b8. signoff reported:
Not a sign-off. Schematic of shaper, discriminator; runs in build/extracted_mismatch/spec

``signoff sim signoff/channel.toml pulse -D core_layout=build/layout/core.gds -D core_schematic=build/cells/bare/core.spice --corner tt --samples 30 -j 2 --out build/extracted_mismatch`` exited with 0.

.. list-table::
   :header-rows: 1

   * - row
     - verdict
     - worst value as signoff printed it
   * - peaking_time
     - met
     - 99.3354 ns (at least 70, at most 140) at tt
   * - undershoot
     - met
     - 0 % of peak (at most 2) at tt
   * - power
     - met
     - 10.41093 mW (at most 13) at tt
   * - undershoot_mismatch
     - met
     - 0.00509105 % of peak (at most 2) at tt sample 23; 30 values from 0 to 0.005091

Every row that this part judged was met.
