.. ---------------------------------------------------------------------------
.. ripple.rst    ripple bench figures at the four corners
.. ---------------------------------------------------------------------------
.. Written by tools/characteristics.py from the .ci/run of a fresh clone of commit 342173e (2026-12-24), the ripple bench by signoff sim in the same clone; do not edit by hand.

.. list-table::
   :header-rows: 1

   * - Corner
     - fC per mV on vdd
     - fC per mV on vss
     - aout mV per mV on vdd
     - aout mV per mV on vss
   * - tt
     - 16.77
     - 16.58
     - 183.4
     - 181.3
   * - ss_hot
     - 18.88
     - 18.66
     - 194.9
     - 192.5
   * - ss_cold
     - 18.69
     - 18.47
     - 194.1
     - 191.8
   * - ff_cold
     - 14.64
     - 14.48
     - 168.1
     - 166.3
