.. ---------------------------------------------------------------------------
.. ripple.rst    ripple bench figures at the four corners
.. ---------------------------------------------------------------------------
.. Written by tools/characteristics.py from the .ci/run of a fresh clone of commit 222f3c6 (2026-12-24), the ripple bench by signoff sim on the sources of commit 461e852; do not edit by hand.

.. list-table::
   :header-rows: 1

   * - Corner
     - fC per mV on vdd
     - fC per mV on vss
     - aout mV per mV on vdd
     - aout mV per mV on vss
   * - tt
     - 16.28
     - 16.09
     - 182
     - 179.9
   * - ss_hot
     - 18.41
     - 18.19
     - 193.4
     - 191.1
   * - ss_cold
     - 18.29
     - 18.07
     - 192.3
     - 190
   * - ff_cold
     - 14.12
     - 13.97
     - 166.9
     - 165.1
