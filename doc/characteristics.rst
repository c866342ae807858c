.. ---------------------------------------------------------------------------
.. characteristics.rst    electrical characteristics over the corners
.. ---------------------------------------------------------------------------
.. Written by tools/characteristics.py from the .ci/run of a fresh clone of commit 222f3c6 (2026-12-24), the ripple bench by signoff sim on the sources of commit 461e852; do not edit by hand.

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
     - 451.1
     - 522.5
     - 556.8
     - e- rms
     - lean extractions of the drawn core, shaper and discriminator; straps estimated
   * - inl (channel)
     - at most 1
     - 0.1868
     - 0.2744
     - 0.3682
     - % of full scale
     - lean extractions of the drawn core, shaper and discriminator; straps estimated
   * - peaking_time (channel)
     - at least 70, at most 140
     - 84.65
     - 101.4
     - 121.5
     - ns
     - lean extractions of the drawn core, shaper and discriminator; straps estimated
   * - undershoot (channel)
     - at most 2
     - 0.01004
     - 0.01709
     - 0.02416
     - % of peak
     - lean extractions of the drawn core, shaper and discriminator; straps estimated
   * - baseline_shift (channel)
     - at most 3
     - 0.00609
     - 0.00835
     - 0.008901
     - % of peak
     - lean extractions of the drawn core, shaper and discriminator; straps estimated
   * - threshold_offset (channel)
     - at most 0.35 (sigma, 30 samples)
     - 0.2081
     - 0.2081
     - 0.2081
     - fC
     - lean extractions of the drawn core, shaper and discriminator; straps estimated
   * - power (channel)
     - at most 13
     - 10.46
     - 10.46
     - 10.46
     - mW
     - lean extractions of the drawn core, shaper and discriminator; straps estimated
   * - function_typical (channel)
     - at most 0
     - 0
     - 0
     - 0
     - wrong decisions
     - lean extractions of the drawn core, shaper and discriminator; straps estimated
   * - function (channel)
     - at most 0
     - 0
     - 0
     - 0
     - wrong decisions
     - lean extractions of the drawn core, shaper and discriminator; straps estimated
   * - csa_stability (channel)
     - at least 45
     - 79.28
     - 81.97
     - 84.33
     - deg
     - lean extractions of the drawn core, shaper and discriminator; straps estimated
   * - shaper_stability (channel)
     - at least 45
     - 69.63
     - 72.73
     - 84.2
     - deg
     - lean extractions of the drawn core, shaper and discriminator; straps estimated
   * - startup (channel)
     - at most 100
     - 74.51
     - 75.36
     - 76.71
     - us
     - lean extractions of the drawn core, shaper and discriminator; straps estimated
   * - model_agreement (channel)
     - at most 3
     - 1.013
     - 1.528
     - 2.183
     - %
     - model, parameters from block runs on the lean extractions of the drawn core, shaper and discriminator; straps estimated
   * - enc_stretch (channel)
     - at most 650 (stretch)
     - 451.1
     - 522.5
     - 556.8
     - e- rms
     - lean extractions of the drawn core, shaper and discriminator; straps estimated
   * - inl_80fc (channel)
     - at most 1 (stretch)
     - 0.2411
     - 0.3582
     - 0.4807
     - % of full scale
     - lean extractions of the drawn core, shaper and discriminator; straps estimated
   * - overload_recovery (channel)
     - at most 10
     - 0.08129
     - 0.1353
     - 0.2426
     - %
     - lean extractions of the drawn core, shaper and discriminator; straps estimated
   * - function_hysteresis_max (channel)
     - at most 0
     - 0
     - 0
     - 0
     - wrong decisions
     - lean extractions of the drawn core, shaper and discriminator; straps estimated
   * - function_near_threshold (channel)
     - at least 1, at most 1
     - 1
     - 1
     - 1
     - dout pulses
     - lean extractions of the drawn core, shaper and discriminator; straps estimated
   * - undershoot_mismatch (channel)
     - at most 2 (every sample, 30 samples)
     - 0
     - 0.03126
     - 0.09126
     - % of peak
     - lean extractions of the drawn core, shaper and discriminator; straps estimated
   * - startup_ringing (channel)
     - at most 1
     - 1
     - 1
     - 1
     - swings
     - lean extractions of the drawn core, shaper and discriminator; straps estimated
   * - model_enc (channel)
     - at most 10
     - 1.598
     - 2.351
     - 2.698
     - %
     - model, parameters from block runs on the lean extractions of the drawn core, shaper and discriminator; straps estimated
   * - model_peaking_time (channel)
     - at least 70, at most 140
     - 82.84
     - 99.89
     - 121
     - ns
     - model, parameters from block runs on the lean extractions of the drawn core, shaper and discriminator; straps estimated
   * - enc (core)
     - at most 900
     - 453.7
     - 525.1
     - 559.2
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
   * - shaper_gain (shaper)
     - at least 12.3, at most 16.4
     - 12.96
     - 14.23
     - 15.58
     - mV/fC
     - lean extraction of the drawn shaper
   * - trip_delay (discriminator)
     - at least 18, at most 38
     - 19.93
     - 23.2
     - 27.32
     - ns
     - lean extraction of the drawn discriminator
   * - function_threshold_min (macro)
     - at most 0
     - 0
     - 0
     - 0
     - wrong decisions
     - lean extraction of the whole macro
