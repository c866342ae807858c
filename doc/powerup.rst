.. ---------------------------------------------------------------------------
.. powerup.rst    startup bench figures at the four corners
.. ---------------------------------------------------------------------------
.. Written by tools/characteristics.py from the .ci/run of a fresh clone of commit 222f3c6 (2026-12-24), the ripple bench by signoff sim on the sources of commit 461e852; do not edit by hand.

.. list-table::
   :header-rows: 1

   * - Corner
     - dout valid from (us)
     - settled from (us)
     - restore released at (us)
   * - tt
     - 59.29
     - 75.36
     - 59.23
   * - ss_hot
     - 55.54
     - 74.51
     - 55.46
   * - ss_cold
     - 56.16
     - 74.61
     - 56.06
   * - ff_cold
     - 62.05
     - 76.71
     - 62
