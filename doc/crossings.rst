Crossings of the specification's ranges
=======================================

The locked corners pair slow transistors with high resistors and cold, and fast transistors with low resistors and heat. Two crossings, ss_cold_res_low (ss, 1.62 V, -40 C, low resistors and capacitors) and ff_hot_lv_res_high (ff, 1.62 V, 85 C, high resistors and capacitors), are corners of ``signoff/rssi.toml`` and run in CI. The third, fast and hot at 1.98 V with high resistors, is run outside CI by ``make crossings`` (``sweeps/crossings.toml``), which simulates each block's shortest bench there together with ``func`` for the whole chain, with the drawn stage extracted.

The table below is from that run on 2026-12-20, at the corner ff_hot_res_high (ff, 1.98 V, 85 C, high resistors and capacitors). Every row was met.

.. list-table::
   :header-rows: 1

   * - row
     - bound
     - value
   * - least rise a decade (function)
     - >= 96 mV
     - 106.36 mV
   * - least out
     - >= 0.2 V
     - 0.3141 V
   * - least vdd - out
     - >= 0.2 V
     - 1.1973 V
   * - servo phase margin
     - >= 60 deg
     - 83.215 deg
   * - cell gain, nominal
     - 5.044 to 5.356
     - 5.2626
   * - offset loop phase margin
     - >= 60 deg
     - 73.325 deg
   * - high-pass corner
     - <= 1 MHz
     - 0.23937 MHz
   * - least V_DS - V_dsat, rectifier
     - >= 0 V
     - 0.35409 V
   * - least V_SD - V_dsat, fold output
     - >= 0.1 V
     - 0.48947 V
   * - correction current span
     - >= 103 uA
     - 124.07 uA
   * - least V_DS - V_dsat, limited cells
     - >= 0 V
     - 0.12225 V
   * - first-stage noise at 10.7 MHz
     - <= 8 nV/rtHz
     - 5.929 nV/rtHz
   * - noise bandwidth
     - <= 30 MHz
     - 26.985 MHz
   * - cell gain after a 1 us vdd ramp
     - 5.044 to 5.356
     - 5.2594
