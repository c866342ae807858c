.. ---------------------------------------------------------------------------
.. extracted.rst    the channel's rows on the extracted core
.. ---------------------------------------------------------------------------
.. Written by tools/extracted.py (make extracted); do not edit by hand.

The channel on the extracted core
=================================

This run was made on 2026-12-23 by ``make extracted``, outside CI, on the sources of commit
5b63549: every bench of the channel at the four corners, with the drawn core's extraction
(capacitance only) in place of its schematic; the shaper and the discriminator are schematics
with their estimated wire loads. signoff reported: Not a sign-off. Schematic of shaper, discriminator; runs in build/extracted/spec

``signoff sim signoff/channel.toml pulse noise linearity rate function stability startup -D core_layout=build/layout/core.gds -D core_schematic=build/cells/bare/core.spice --samples 0 -j 3 --out build/extracted`` exited with 0.

With no mismatch samples, the rows threshold_offset and undershoot_mismatch were not run
on the extracted core; CI runs them on the core's schematic.

The row model_agreement has no bench yet and was not run.

.. list-table::
   :header-rows: 1

   * - row
     - verdict
     - worst value as signoff printed it
   * - enc
     - met
     - 560.857 e- rms (at most 900) at ss_hot; 4 values from 456.33 to 560.86
   * - inl
     - met
     - 0.730989 % of full scale (at most 1) at ff_cold; 4 values from 0.5017 to 0.73099
   * - peaking_time
     - met
     - 82.7427 ns (at least 70, at most 140) at ff_cold; 4 values from 82.743 to 119.28
   * - undershoot
     - met
     - 0 % of peak (at most 2) at tt; 4 values from 0 to 0
   * - baseline_shift
     - met
     - 0.0387976 % of peak (at most 3) at ss_hot; 4 values from 0.018446 to 0.038798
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
     - 77.8465 deg (at least 45) at ss_cold; 4 values from 77.847 to 82.669
   * - shaper_stability
     - met
     - 73.3908 deg (at least 45) at ff_cold; 4 values from 73.391 to 86.284
   * - startup
     - met
     - 79.0704 us (at most 100) at ss_cold; 4 values from 74.385 to 79.07
   * - enc_stretch
     - met
     - 560.857 e- rms (at most 650) at ss_hot; 4 values from 456.33 to 560.86
   * - inl_80fc
     - met
     - 0.741362 % of full scale (at most 1) at ff_cold; 4 values from 0.61907 to 0.74136
   * - overload_recovery
     - met
     - 0.138398 % (at most 10) at ss_hot; 4 values from 0.086303 to 0.1384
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

Every row that this run judged was met.
