.. ---------------------------------------------------------------------------
.. powerup.rst    startup bench figures at the four corners
.. ---------------------------------------------------------------------------
.. Written by tools/characteristics.py from the .ci/run of a fresh clone of commit 342173e (2026-12-24), the ripple bench by signoff sim in the same clone; do not edit by hand.

.. list-table::
   :header-rows: 1

   * - Corner
     - dout valid from (us)
     - settled from (us)
     - restore released at (us)
   * - tt
     - 59.22
     - 75.26
     - 59.15
   * - ss_hot
     - 55.41
     - 74.38
     - 55.33
   * - ss_cold
     - 55.99
     - 74.42
     - 55.89
   * - ff_cold
     - 62.01
     - 76.61
     - 61.96
