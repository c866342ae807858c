.. ---------------------------------------------------------------------------
.. model_curves.rst    ENC, linearity and time over threshold of the model
.. ---------------------------------------------------------------------------
.. Written by model/curves.py (make model-curves); do not edit by hand.

Model curves
============

These curves come from the model bench's parameter files at tt, ss_hot, ss_cold, ff_cold, which
``make model-curves`` ran on the model sources of commit 87fbb63. Each parameter file was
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
     - 326
     - 355
     - 303
     - 302
   * - 5
     - 357
     - 387
     - 326
     - 335
   * - 10
     - 409
     - 441
     - 364
     - 386
   * - 15
     - 474
     - 508
     - 412
     - 449
   * - 20
     - 546
     - 584
     - 468
     - 519
   * - 25
     - 622
     - 665
     - 528
     - 593
   * - 30
     - 700
     - 748
     - 591
     - 668
   * - 35
     - 780
     - 834
     - 655
     - 744
   * - 40
     - 861
     - 919
     - 720
     - 821
   * - 45
     - 941
     - 1005
     - 786
     - 897
   * - 50
     - 1021
     - 1091
     - 851
     - 973

The transistors' .noise points of the same runs are these.

.. list-table::
   :header-rows: 1

   * - pF
     - .noise tt
     - .noise ss_hot
     - .noise ss_cold
     - .noise ff_cold
   * - 5
     - 349
     - 376
     - 316
     - 328
   * - 20
     - 530
     - 564
     - 458
     - 502
   * - 40
     - 826
     - 879
     - 704
     - 783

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
     - 0.59
     - 0.84
     - 0.59
     - 0.59
   * - ss_hot
     - 0.54
     - 0.76
     - 0.53
     - 0.50
   * - ss_cold
     - 0.45
     - 0.63
     - 0.44
     - 0.51
   * - ff_cold
     - 0.75
     - 1.06
     - 0.74
     - 0.63

The model's peaks in mV are these.

.. list-table::
   :header-rows: 1

   * - fC
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - 1
     - 10.6
     - 9.9
     - 10.0
     - 11.2
   * - 2
     - 21.2
     - 19.8
     - 20.1
     - 22.3
   * - 5
     - 53.1
     - 49.7
     - 50.2
     - 56.0
   * - 10
     - 106.6
     - 99.7
     - 100.7
     - 112.4
   * - 20
     - 214.6
     - 200.6
     - 202.5
     - 226.7
   * - 30
     - 324.1
     - 302.7
     - 305.3
     - 342.9
   * - 40
     - 435.0
     - 406.1
     - 409.1
     - 461.1
   * - 50
     - 547.3
     - 510.7
     - 513.9
     - 581.2
   * - 60
     - 661.2
     - 616.5
     - 619.7
     - 703.3
   * - 70
     - 776.4
     - 723.5
     - 726.6
     - 827.4
   * - 80
     - 893.2
     - 831.8
     - 834.5
     - 953.4

.. image:: plots/model_tot.png

Time over threshold at vth = vref + 30 mV and ihyst 1 uA follows. A charge that lifts csa_out past
the restore path's trip (about 130 to 200 fC over the corners) is cleared within a few hundred
nanoseconds, so the transistors' time over threshold at 200 fC is shorter than at 100 fC; the model
does the same. Between 100 and 500 fC the model's times are 14 to 48 % long (signoff/pending).

.. list-table::
   :header-rows: 1

   * - fC
     - model tt
     - model ss_hot
     - model ss_cold
     - model ff_cold
   * - 3
     - 49
     - 0
     - 39
     - 49
   * - 5
     - 117
     - 134
     - 131
     - 102
   * - 10
     - 195
     - 225
     - 225
     - 168
   * - 20
     - 286
     - 332
     - 333
     - 245
   * - 50
     - 456
     - 519
     - 510
     - 406
   * - 100
     - 745
     - 810
     - 735
     - 702
   * - 150
     - 983
     - 494
     - 520
     - 909
   * - 200
     - 490
     - 519
     - 546
     - 324
   * - 300
     - 556
     - 611
     - 635
     - 473
   * - 500
     - 716
     - 795
     - 813
     - 631
   * - 700
     - 889
     - 984
     - 997
     - 784
   * - 1000
     - 1162
     - 1276
     - 1282
     - 1032

The transistors' times in ns, from the same runs, are these.

.. list-table::
   :header-rows: 1

   * - fC
     - transistors tt
     - transistors ss_hot
     - transistors ss_cold
     - transistors ff_cold
   * - 100
     - 587
     - 657
     - 642
     - 542
   * - 200
     - 330
     - 373
     - 382
     - 273
   * - 500
     - 603
     - 682
     - 696
     - 537
   * - 1000
     - 1087
     - 1191
     - 1186
     - 999
