.. ---------------------------------------------------------------------------
.. model_curves.rst    ENC, linearity and time over threshold of the model
.. ---------------------------------------------------------------------------
.. Written by model/curves.py (make model-curves); do not edit by hand.

Model curves
============

These curves come from the model bench's parameter files at tt, ss_hot, ss_cold, ff_cold, which
``make model-curves`` ran on the model sources of commit 81f50f8. Each parameter file was
fitted to block runs on the netlist "core, extracted by the project"; the runs are in ``build/model/tt/spec/model/tt``, ``build/model/ss_hot/spec/model/ss_hot``, ``build/model/ss_cold/spec/model/ss_cold``, ``build/model/ff_cold/spec/model/ff_cold``.
The model's ENC is an estimate from .noise densities, as is the transistors' ENC beside it. The
transistors' ENC at 5 and 40 pF divides their .noise output by the 20 fC gain of the transient run,
scaled by the model's gain at that capacitance.

.. image:: plots/model_enc.png

The table gives the ENC in electrons rms.

.. list-table::
   :header-rows: 1

   * - pF
     - model tt
     - model ss_hot
     - model ss_cold
     - model ff_cold
   * - 0
     - 315
     - 345
     - 295
     - 292
   * - 5
     - 348
     - 378
     - 318
     - 325
   * - 10
     - 401
     - 433
     - 357
     - 378
   * - 15
     - 467
     - 501
     - 406
     - 442
   * - 20
     - 539
     - 578
     - 462
     - 513
   * - 25
     - 616
     - 659
     - 523
     - 587
   * - 30
     - 695
     - 743
     - 586
     - 663
   * - 35
     - 776
     - 829
     - 650
     - 740
   * - 40
     - 856
     - 915
     - 716
     - 816
   * - 45
     - 937
     - 1001
     - 781
     - 893
   * - 50
     - 1017
     - 1087
     - 847
     - 969

The transistors' .noise points of the same runs are these.

.. list-table::
   :header-rows: 1

   * - pF
     - .noise tt
     - .noise ss_hot
     - .noise ss_cold
     - .noise ff_cold
   * - 5
     - 340
     - 366
     - 307
     - 319
   * - 20
     - 524
     - 558
     - 452
     - 497
   * - 40
     - 821
     - 873
     - 699
     - 780

.. image:: plots/model_inl.png

In the plot, each set of peaks is measured from its own line through its peaks at 5, 20, 40 and
60 fC. The transistors' points are the five charges of the model bench (5, 20, 40, 60 and 80 fC),
not the linearity bench's eleven. The table gives the model's INL at the linearity bench's eleven
charges, in percent of the largest peak of each range, and the INL of both over the five charges.

.. list-table::
   :header-rows: 1

   * - corner
     - model 1 to 60 fC
     - model 1 to 80 fC
     - model, five charges
     - transistors, five charges
   * - tt
     - 0.32
     - 0.45
     - 0.32
     - 0.27
   * - ss_hot
     - 0.33
     - 0.47
     - 0.33
     - 0.23
   * - ss_cold
     - 0.20
     - 0.29
     - 0.20
     - 0.19
   * - ff_cold
     - 0.41
     - 0.59
     - 0.41
     - 0.35

The model's peaks in mV are these.

.. list-table::
   :header-rows: 1

   * - fC
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - 1
     - 10.9
     - 10.2
     - 10.3
     - 11.5
   * - 2
     - 21.9
     - 20.4
     - 20.7
     - 23.1
   * - 5
     - 54.7
     - 51.1
     - 51.7
     - 57.7
   * - 10
     - 109.6
     - 102.4
     - 103.5
     - 115.7
   * - 20
     - 219.9
     - 205.5
     - 207.5
     - 232.5
   * - 30
     - 331.1
     - 309.4
     - 311.9
     - 350.3
   * - 40
     - 443.0
     - 414.1
     - 416.9
     - 469.3
   * - 50
     - 555.7
     - 519.5
     - 522.3
     - 589.3
   * - 60
     - 669.2
     - 625.8
     - 628.1
     - 710.4
   * - 70
     - 783.5
     - 732.8
     - 734.5
     - 832.7
   * - 80
     - 898.6
     - 840.6
     - 841.3
     - 956.0

.. image:: plots/model_tot.png

Time over threshold at vth = vref + 30 mV and ihyst 1 uA follows. A charge that lifts csa_out past
the restore path's trip is cleared within a few hundred nanoseconds, so the transistors' time over
threshold at 200 fC is shorter than at 100 fC; the model does the same. Against the transistors,
the model's times over the corners are +19 to +36 % at 100 fC, +23 to +40 % at 200 fC, +17 to +22 % at 500 fC, +5 to +8 % at 1000 fC.

.. list-table::
   :header-rows: 1

   * - fC
     - model tt
     - model ss_hot
     - model ss_cold
     - model ff_cold
   * - 3
     - 55
     - 47
     - 50
     - 53
   * - 5
     - 121
     - 138
     - 136
     - 105
   * - 10
     - 200
     - 230
     - 231
     - 173
   * - 20
     - 293
     - 339
     - 340
     - 251
   * - 50
     - 469
     - 532
     - 522
     - 420
   * - 100
     - 769
     - 834
     - 761
     - 723
   * - 150
     - 1004
     - 496
     - 522
     - 926
   * - 200
     - 497
     - 529
     - 551
     - 460
   * - 300
     - 567
     - 622
     - 643
     - 504
   * - 500
     - 727
     - 804
     - 821
     - 654
   * - 700
     - 900
     - 994
     - 1004
     - 809
   * - 1000
     - 1172
     - 1285
     - 1288
     - 1053

The transistors' times in ns, from the same runs, are these.

.. list-table::
   :header-rows: 1

   * - fC
     - transistors tt
     - transistors ss_hot
     - transistors ss_cold
     - transistors ff_cold
   * - 100
     - 583
     - 654
     - 639
     - 531
   * - 200
     - 372
     - 382
     - 395
     - 375
   * - 500
     - 606
     - 689
     - 704
     - 536
   * - 1000
     - 1089
     - 1196
     - 1192
     - 999
