.. ---------------------------------------------------------------------------
.. characteristics.rst    electrical characteristics over the corners
.. ---------------------------------------------------------------------------
.. Written by tools/characteristics.py from the .ci/run of a fresh clone of commit 342173e (2026-12-24), the ripple bench by signoff sim in the same clone; do not edit by hand.

.. list-table::
   :header-rows: 1
   :widths: 24 22 10 10 10 8 16

   * - Row
     - Limit
     - Least
     - Typical (tt)
     - Greatest
     - Unit
     - Netlist
   * - enc (channel)
     - at most 900
     - 452.2
     - 523.7
     - 557.5
     - e- rms
     - lean extraction of the drawn core; shaper and discriminator schematics
   * - inl (channel)
     - at most 1
     - 0.1799
     - 0.2633
     - 0.3537
     - % of full scale
     - lean extraction of the drawn core; shaper and discriminator schematics
   * - peaking_time (channel)
     - at least 70, at most 140
     - 83.67
     - 100.2
     - 120.2
     - ns
     - lean extraction of the drawn core; shaper and discriminator schematics
   * - undershoot (channel)
     - at most 2
     - 0.01068
     - 0.01809
     - 0.0249
     - % of peak
     - lean extraction of the drawn core; shaper and discriminator schematics
   * - baseline_shift (channel)
     - at most 3
     - 0.006102
     - 0.00851
     - 0.00917
     - % of peak
     - lean extraction of the drawn core; shaper and discriminator schematics
   * - threshold_offset (channel)
     - at most 0.35 (sigma, 30 samples)
     - 0.1791
     - 0.1791
     - 0.1791
     - fC
     - lean extraction of the drawn core; shaper and discriminator schematics
   * - power (channel)
     - at most 13
     - 10.41
     - 10.41
     - 10.41
     - mW
     - lean extraction of the drawn core; shaper and discriminator schematics
   * - function_typical (channel)
     - at most 0
     - 0
     - 0
     - 0
     - wrong decisions
     - lean extraction of the drawn core; shaper and discriminator schematics
   * - function (channel)
     - at most 0
     - 0
     - 0
     - 0
     - wrong decisions
     - lean extraction of the drawn core; shaper and discriminator schematics
   * - csa_stability (channel)
     - at least 45
     - 79.28
     - 81.96
     - 84.32
     - deg
     - lean extraction of the drawn core; shaper and discriminator schematics
   * - shaper_stability (channel)
     - at least 45
     - 73.32
     - 76.11
     - 86.31
     - deg
     - lean extraction of the drawn core; shaper and discriminator schematics
   * - startup (channel)
     - at most 100
     - 74.38
     - 75.26
     - 76.61
     - us
     - lean extraction of the drawn core; shaper and discriminator schematics
   * - model_agreement (channel)
     - at most 3
     - 0.09437
     - 0.5372
     - 1.208
     - %
     - model, parameters from block runs on the lean extraction of the drawn core; shaper and discriminator schematics
   * - enc_stretch (channel)
     - at most 650 (stretch)
     - 452.2
     - 523.7
     - 557.5
     - e- rms
     - lean extraction of the drawn core; shaper and discriminator schematics
   * - inl_80fc (channel)
     - at most 1 (stretch)
     - 0.2315
     - 0.3412
     - 0.4559
     - % of full scale
     - lean extraction of the drawn core; shaper and discriminator schematics
   * - overload_recovery (channel)
     - at most 10
     - 0.09419
     - 0.1305
     - 0.2412
     - %
     - lean extraction of the drawn core; shaper and discriminator schematics
   * - function_hysteresis_max (channel)
     - at most 0
     - 0
     - 0
     - 0
     - wrong decisions
     - lean extraction of the drawn core; shaper and discriminator schematics
   * - function_threshold_min (channel)
     - at most 0
     - 0
     - 0
     - 0
     - wrong decisions
     - lean extraction of the drawn core; shaper and discriminator schematics
   * - function_near_threshold (channel)
     - at least 1, at most 1
     - 1
     - 1
     - 1
     - dout pulses
     - lean extraction of the drawn core; shaper and discriminator schematics
   * - undershoot_mismatch (channel)
     - at most 2 (every sample, 30 samples)
     - 0
     - 0.03252
     - 0.0947
     - % of peak
     - lean extraction of the drawn core; shaper and discriminator schematics
   * - startup_ringing (channel)
     - at most 1
     - 1
     - 1
     - 1
     - swings
     - lean extraction of the drawn core; shaper and discriminator schematics
   * - model_enc (channel)
     - at most 10
     - 2.253
     - 3.024
     - 3.657
     - %
     - model, parameters from block runs on the lean extraction of the drawn core; shaper and discriminator schematics
   * - model_peaking_time (channel)
     - at least 70, at most 140
     - 81.26
     - 98.07
     - 118.6
     - ns
     - model, parameters from block runs on the lean extraction of the drawn core; shaper and discriminator schematics
   * - enc (core)
     - at most 900
     - 452.2
     - 523.7
     - 557.5
     - e- rms
     - lean extraction of the drawn core; shaper and discriminator schematics
   * - restore_off (core)
     - at least 0.97
     - 1
     - 1
     - 1
     - of vdd
     - lean extraction of the drawn core; shaper and discriminator schematics
   * - recovery_off (core)
     - at most 100
     - 3.338
     - 3.43
     - 3.508
     - mV
     - lean extraction of the drawn core; shaper and discriminator schematics
