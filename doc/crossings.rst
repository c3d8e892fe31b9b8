Crossings of the specification's ranges
=======================================

The locked corners pair slow transistors with high resistors and cold, and fast transistors with low resistors and heat. The crossings below pair them the other way, and were run once with ``make crossings`` (``sweeps/crossings.toml``, outside CI) on the schematic. Each block's shortest bench was run, together with ``func`` for the whole chain.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - vdd
     - temperature
     - resistors and capacitors
   * - ss_cold_res_low
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_hot_res_high
     - ff
     - 1.98 V
     - 85 C
     - high
   * - ff_hot_low_vdd
     - ff
     - 1.62 V
     - 85 C
     - typical

.. list-table::
   :header-rows: 1

   * - row
     - bound
     - worst
     - where
   * - least rise a decade (function)
     - >= 96 mV
     - 88.1 mV
     - ss_cold_res_low (missed)
   * - least out
     - >= 0.2 V
     - 0.226 V
     - ss_cold_res_low
   * - least vdd - out
     - >= 0.2 V
     - 0.850 V
     - ff_hot_low_vdd
   * - servo phase margin
     - >= 60 deg
     - 79.6 deg
     - ff_hot_res_high
   * - cell gain, nominal
     - 4.365 to 4.635
     - 4.549 to 4.570
     -
   * - cell gain after a 1 us vdd ramp
     - 4.365 to 4.635
     - 4.545 to 4.568
     -
   * - offset loop phase margin
     - >= 60 deg
     - 68.4 deg
     - ss_cold_res_low
   * - high-pass corner
     - <= 1 MHz
     - 0.439 MHz
     - ss_cold_res_low
   * - first-stage noise at 10.7 MHz
     - <= 8 nV/rtHz
     - 7.62 nV/rtHz
     - ff_hot_res_high
   * - noise bandwidth
     - <= 30 MHz
     - 26.8 MHz
     - ss_cold_res_low
   * - least V_DS - V_dsat, limited cells
     - >= 0 V
     - 0.126 V
     - ff_hot_low_vdd
   * - least V_DS - V_dsat, rectifier
     - >= 0 V
     - 0.307 V
     - ff_hot_low_vdd
   * - least V_SD - V_dsat, fold output
     - >= 0 V
     - 0.134 V
     - ff_hot_low_vdd
   * - correction current span
     - >= 52 uA
     - 57.6 uA
     - ss_cold_res_low

The function row misses at ss_cold_res_low because the slope follows R_F while the detector current is a ZTAT copy of IBIAS (see the design notes). It is listed in ``signoff/pending``.
