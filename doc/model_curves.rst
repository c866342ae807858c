.. ---------------------------------------------------------------------------
.. model_curves.rst    ENC, linearity and time over threshold of the model
.. ---------------------------------------------------------------------------
.. Written by model/curves.py (make model-curves); do not edit by hand.

Model curves
============

These curves come from the model bench's parameter files at tt, ss_hot, ss_cold, ff_cold, which
``make model-curves`` ran on the model sources of commit bc52609. Each parameter file was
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
     - 313
     - 340
     - 292
     - 290
   * - 5
     - 346
     - 374
     - 315
     - 323
   * - 10
     - 398
     - 428
     - 354
     - 376
   * - 15
     - 464
     - 496
     - 403
     - 440
   * - 20
     - 536
     - 572
     - 459
     - 510
   * - 25
     - 613
     - 653
     - 519
     - 584
   * - 30
     - 691
     - 737
     - 582
     - 660
   * - 35
     - 771
     - 822
     - 646
     - 736
   * - 40
     - 851
     - 907
     - 711
     - 812
   * - 45
     - 931
     - 993
     - 776
     - 888
   * - 50
     - 1011
     - 1078
     - 842
     - 964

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
     - 320
   * - 20
     - 524
     - 558
     - 452
     - 497
   * - 40
     - 821
     - 873
     - 698
     - 779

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
     - 0.34
     - 0.48
     - 0.34
     - 0.23
   * - ss_cold
     - 0.21
     - 0.29
     - 0.21
     - 0.19
   * - ff_cold
     - 0.42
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
     - 11.0
     - 10.4
     - 10.5
     - 11.6
   * - 2
     - 22.1
     - 20.8
     - 20.9
     - 23.2
   * - 5
     - 55.2
     - 51.9
     - 52.4
     - 58.2
   * - 10
     - 110.6
     - 104.1
     - 104.9
     - 116.7
   * - 20
     - 222.0
     - 209.0
     - 210.2
     - 234.4
   * - 30
     - 334.3
     - 314.6
     - 316.1
     - 353.3
   * - 40
     - 447.3
     - 421.1
     - 422.4
     - 473.2
   * - 50
     - 561.1
     - 528.4
     - 529.2
     - 594.3
   * - 60
     - 675.7
     - 636.5
     - 636.5
     - 716.5
   * - 70
     - 791.2
     - 745.4
     - 744.3
     - 839.8
   * - 80
     - 907.4
     - 855.0
     - 852.6
     - 964.2

.. image:: plots/model_tot.png

Time over threshold at vth = vref + 30 mV and ihyst 1 uA, the function bench's setting, follows. A
charge that lifts csa_out past the restore path's trip is cleared within a few hundred nanoseconds,
so the transistors' time over threshold at 200 fC is shorter than at 100 fC; the model does the
same. The transistors' times come from dout in the model bench's runs: 5, 20 and 50 fC from its
pulse deck, 100 fC to 1 pC from its large-charge deck. Against the transistors, the model's times
over the corners are -3.4 to +0.5 % at 5 fC, -2.1 to -0.4 % at 20 fC, -0.5 to +2.2 % at 50 fC, -1.9 to +4.9 % at 100 fC, -26.5 to +10.6 % at 200 fC, -5.3 to +0.6 % at 500 fC, -2.9 to -1.2 % at 1000 fC. The worst is 26.5 %; the model misses 10 % at 200 fC.

The model's time against the transistors', in percent, is this.

.. list-table::
   :header-rows: 1

   * - fC
     - model - transistors tt
     - model - transistors ss_hot
     - model - transistors ss_cold
     - model - transistors ff_cold
   * - 5
     - -2.1
     - +0.5
     - -0.4
     - -3.4
   * - 20
     - -1.1
     - -0.5
     - -0.4
     - -2.1
   * - 50
     - +2.2
     - -0.3
     - -0.5
     - +1.8
   * - 100
     - +4.9
     - -1.7
     - -1.9
     - +4.6
   * - 200
     - -11.7
     - -2.6
     - +10.6
     - -26.5
   * - 500
     - -3.0
     - -5.3
     - -2.1
     - +0.6
   * - 1000
     - -2.1
     - -2.9
     - -1.2
     - -2.3

.. list-table::
   :header-rows: 1

   * - fC
     - model tt
     - model ss_hot
     - model ss_cold
     - model ff_cold
   * - 3
     - 65
     - 56
     - 60
     - 63
   * - 5
     - 136
     - 156
     - 152
     - 119
   * - 10
     - 226
     - 262
     - 257
     - 195
   * - 20
     - 323
     - 374
     - 365
     - 278
   * - 50
     - 469
     - 522
     - 509
     - 413
   * - 100
     - 611
     - 643
     - 626
     - 555
   * - 150
     - 711
     - 399
     - 438
     - 656
   * - 200
     - 328
     - 372
     - 437
     - 275
   * - 300
     - 404
     - 458
     - 516
     - 358
   * - 500
     - 588
     - 652
     - 689
     - 539
   * - 700
     - 779
     - 855
     - 880
     - 714
   * - 1000
     - 1066
     - 1162
     - 1177
     - 976

The transistors' times in ns, from the same runs, are these.

.. list-table::
   :header-rows: 1

   * - fC
     - transistors tt
     - transistors ss_hot
     - transistors ss_cold
     - transistors ff_cold
   * - 5
     - 139
     - 155
     - 153
     - 123
   * - 20
     - 327
     - 376
     - 366
     - 284
   * - 50
     - 459
     - 524
     - 512
     - 405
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
