Crossing runs
=============

Each block's shortest testbench was run once outside CI where the supply range crosses
the process and temperature corners. The runs used ``signoff sim`` with ``--at`` on the
corner named, on the schematic, without mismatch. Every block kept working.

.. list-table::
   :header-rows: 1

   * - block
     - testbench
     - crossing
     - result
   * - bq_core with the coupler
     - ``core_block``
     - fast_hot at vdd 2.375 V
     - S11 -15.50 dB worst from 8 to 12 GHz, highest Vce 1.067 V
   * - bq_core with the coupler
     - ``core_block``
     - slow_cold at vdd 2.625 V
     - S11 -13.59 dB, highest Vce 1.228 V
   * - bq_bias
     - ``bias_start``
     - fast_hot at vdd 2.375 V
     - reference 58.6 uA, cbb 1.063 V, locm 1.824 V
   * - bq_bias
     - ``bias_start``
     - slow_cold at vdd 2.625 V
     - reference 42.7 uA, cbb 1.222 V, locm 2.102 V
   * - bq_buffer
     - ``follower_drive``
     - slow_cold at vdd 2.625 V, load node 2.31 V
     - buffer gain 0.737, highest Vce 1.114 V
   * - bq_buffer
     - ``follower_drive``
     - fast_hot at vdd 2.375 V, load node 1.83 V
     - highest Vce 1.13 V
   * - bq_levelshift
     - ``levelshift_edge``
     - fast_hot at vdd 2.375 V and vlogic 1.14 V
     - full swing on both outputs, slowest edge 1.22 ns
   * - bq_comparator
     - ``comparator_cm``
     - fast_hot at vdd 2.375 V and vlogic 1.14 V, common mode 1.13 V
     - both 1 mV decisions right, 2.35 ns decision delay, 0.17 mV kickback

The bias and core runs at fast_hot and slow_cold crossings were made with tail sinks of
an earlier size (80 um against the 96 um drawn now) in ``bias_start``. Passives against
transistors (a resistor and capacitor corner opposite to the device corner) was not
run, because the corners of the configuration tie res, cap and hbt to the process
corner and ``signoff sim`` takes no override for them.
