.. ---------------------------------------------------------------------------
.. mismatch.rst    threshold offset over 200 mismatch samples
.. ---------------------------------------------------------------------------
.. Written by tools/mismatch.py (make mismatch); do not edit by hand.

Threshold offset over many samples
==================================

This run was made on 2026-12-24 by ``make mismatch``: the offset bench at tt
over 200 fixed-seed mismatch samples, outside CI, on the sources of commit 479bfba.
signoff reported: Not a sign-off. Schematic of shaper, discriminator; runs in build/mismatch/spec

The core is simulated from its lean extraction (build/lean/core.spice) unless signoff's line
above names the core among the schematics. Samples of two netlists are not paired, because the
kit draws per instance in netlist order; the same record on the core's schematic gave a sigma of
0.2021 fC.

The table gives the threshold referred to input charge, in fC.

.. list-table::
   :header-rows: 1

   * - samples with a figure
     - mean
     - sigma
     - least
     - largest
   * - 200 of 200
     - 0.0570
     - 0.2232
     - -0.5455
     - 0.6815

The specification's limit on the sigma is 0.35 fC and the design's target 0.28 fC;
this sigma meets the target and meets the limit.

signoff's row lines for this run:

- ``row threshold_offset, met on the schematic: 0.223721 fC (at most 0.35) at tt, sigma of 200 samples``

Every sample gave a figure.
