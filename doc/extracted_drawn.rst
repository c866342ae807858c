.. ---------------------------------------------------------------------------
.. extracted_drawn.rst    rows before and after the shaper and discriminator were drawn
.. ---------------------------------------------------------------------------
.. Written by tools/drawn.py; do not edit by hand.

5 The shaper and the discriminator drawn
----------------------------------------

The table gives every row of the channel's configuration at the four corners, first with
the shaper and the discriminator as schematics with estimated wire loads and the core from
its lean extraction, then with all three blocks from their lean extractions and the straps
between them as the loads that the macro's extraction gives. Each cell reads before /
after; a row sampled over mismatch gives its figure at tt. function_threshold_min is judged
on the whole macro's extraction after the change.

Before: ``signoff sim signoff/channel.toml pulse noise linearity rate function stability startup model --corner tt,ss_hot,ss_cold,ff_cold --samples 0`` on the sources of commit 8912573, with the core drawn and the shaper and the discriminator as schematics with estimated wire loads; the rows sampled over mismatch were not run there (the CI run of commit 342173e, on the same circuits, gave a threshold offset sigma of 0.179 fC and an undershoot of at most 0.095 % over 30 samples).

After: ``signoff run signoff/channel.toml`` and ``signoff run signoff/macro.toml`` within the ``.ci/run`` of a fresh clone of commit 222f3c6, with every block drawn.

.. list-table::
   :header-rows: 1

   * - row
     - unit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - enc
     - e- rms
     - 523.7 / 522.5
     - 557.5 / 556.8
     - 452.2 / 451.1
     - 497.1 / 495.4
   * - inl
     - % of full scale
     - 0.2633 / 0.2744
     - 0.2481 / 0.2535
     - 0.1799 / 0.1868
     - 0.3537 / 0.3682
   * - peaking_time
     - ns
     - 100.2 / 101.4
     - 120.2 / 121.5
     - 111.8 / 112.7
     - 83.67 / 84.65
   * - undershoot
     - % of peak
     - 0.01809 / 0.01709
     - 0.01068 / 0.01004
     - 0.0249 / 0.02416
     - 0.024 / 0.02249
   * - baseline_shift
     - % of peak
     - 0.00851 / 0.00835
     - 0.008877 / 0.008774
     - 0.006102 / 0.00609
     - 0.00917 / 0.008901
   * - threshold_offset (sigma of 30 samples)
     - fC
     - not run / 0.2081
     - 
     - 
     - 
   * - power
     - mW
     - 10.41 / 10.46
     - 9.443 / not run
     - 9.425 / not run
     - 11.39 / not run
   * - function_typical
     - wrong decisions
     - 0 / 0
     - 0 / not run
     - 0 / not run
     - 0 / not run
   * - function
     - wrong decisions
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - csa_stability
     - deg
     - 81.96 / 81.97
     - 80.31 / 80.31
     - 79.28 / 79.28
     - 84.32 / 84.33
   * - shaper_stability
     - deg
     - 76.11 / 72.73
     - 77.71 / 74.39
     - 86.31 / 84.2
     - 73.32 / 69.63
   * - startup
     - us
     - 75.26 / 75.36
     - 74.38 / 74.51
     - 74.42 / 74.61
     - 76.61 / 76.71
   * - model_agreement
     - %
     - 0.5388 / 1.528
     - 0.425 / 1.069
     - 0.09155 / 1.013
     - 1.21 / 2.183
   * - enc_stretch
     - e- rms
     - 523.7 / 522.5
     - 557.5 / 556.8
     - 452.2 / 451.1
     - 497.1 / 495.4
   * - inl_80fc
     - % of full scale
     - 0.3412 / 0.3582
     - 0.27 / 0.2785
     - 0.2315 / 0.2411
     - 0.4559 / 0.4807
   * - overload_recovery
     - %
     - 0.1305 / 0.1353
     - 0.2412 / 0.2426
     - 0.09419 / 0.08129
     - 0.1593 / 0.1618
   * - function_hysteresis_max (ihyst_a=5e-06 thr=0.035)
     - wrong decisions
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - function_near_threshold
     - dout pulses
     - 1 / 1
     - 1 / 1
     - 1 / 1
     - 1 / 1
   * - undershoot_mismatch (largest of the samples)
     - % of peak
     - not run / 0.09126
     - 
     - 
     - 
   * - startup_ringing
     - swings
     - 1 / 1
     - 1 / 1
     - 1 / 1
     - 1 / 1
   * - model_enc
     - %
     - 2.987 / 2.351
     - 3.612 / 2.698
     - 2.231 / 1.598
     - 3.157 / 2.579
   * - model_peaking_time
     - ns
     - 98.36 / 99.89
     - 119 / 121
     - 110.1 / 111.6
     - 81.5 / 82.84
   * - function_threshold_min (ihyst_a=1e-06 thr=0.015)
     - wrong decisions
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0

The threshold offset over 200 fixed-seed samples at tt (``make mismatch``) was 0.223 fC with the core alone drawn (doc/mismatch.rst of commit 479bfba) and is 0.214 fC over 200 samples (doc/mismatch.rst, sources of commit 222f3c6) with the three blocks drawn.
