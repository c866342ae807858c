.. ---------------------------------------------------------------------------
.. mismatch.rst    threshold offset over 200 mismatch samples
.. ---------------------------------------------------------------------------
.. Written by tools/mismatch.py (make mismatch); do not edit by hand.

Threshold offset over many samples
==================================

This run was made on 2026-12-24 by ``make mismatch``: the offset bench at tt
over 200 fixed-seed mismatch samples, outside CI, on the sources of commit 222f3c6.
signoff reported: Not a sign-off. Configured netlists; runs in build/mismatch/spec

Each drawn block (core, shaper, discriminator) is simulated from its lean extraction in build/lean/
unless signoff's line above names it among the schematics. Samples of two netlists are not paired,
because the kit draws per instance in netlist order; the same record gave a sigma of
0.2232 fC with the core alone drawn (commit 479bfba) and 0.2021 fC on
the core's schematic.

The table gives the threshold referred to input charge, in fC.

.. list-table::
   :header-rows: 1

   * - samples with a figure
     - mean
     - sigma
     - least
     - largest
   * - 200 of 200
     - 0.0578
     - 0.2137
     - -0.5243
     - 0.7092

The specification's limit on the sigma is 0.35 fC and the design's target 0.28 fC;
this sigma meets the target and meets the limit.

signoff's row lines for this run:

- ``row threshold_offset, met: 0.2142355 fC (at most 0.35) at tt, sigma of 200 samples``

Every sample gave a figure.
