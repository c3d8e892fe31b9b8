Records
=======

Records that take too long for CI are make targets. ``make records`` runs them all and writes their CSV files and tables into build/records. Each record below names its run, its corner and whether it comes from the model or from transistors. The model takes its parameters from the block simulations that the ``model_floor`` bench makes at the same corner with no mismatch (``signoff sim signoff/rssi.toml model_floor --corner CORNER --samples 0 --out build/records/CORNER``, which leaves blocks.json in its run folder). Transistor records use the drawn stage's extraction for all five stages and the schematics of the other blocks, as CI does.

.. list-table::
   :header-rows: 1

   * - target
     - record
     - source
     - files in build/records
   * - records-law
     - the law from 10 uV to 1 V rms in 0.5 dB steps, with and without noise
     - model, five corners
     - law_CORNER.csv, law.md, law.json
   * - records-fading
     - readings under Rayleigh fading
     - model, five corners
     - fading.csv, fading.md
   * - records-overload
     - weak signals after 20 us of 1 V rms
     - transistors, tt, ss_cold and ff_hot
     - overload_CORNER.csv, overload.md
   * - records-distance
     - distance error from the worst conformance error
     - model records and the CI values when present
     - distance.md

MODEL_SECTIONS

Weak signals after an overload
------------------------------

The deck ``sweeps/overload.sp`` (run through ``sweeps/records.toml``, which includes ``signoff/rssi.toml``) drives the chain with 1 V rms from the 1 kohm source for 20 us, then steps the envelope down within 10 ns to 100 uV, 1 mV or 10 mV and runs on to 30 us. The same deck reads each weak level alone, as the law bench does, and the slope between the 100 uV and 10 mV readings alone converts volts of out into dB. The settled reading is out averaged over eight carrier periods before 30 us. The settling time is measured on out itself, to within 1 dB of the settled reading. build/records/overload_CORNER.csv holds out averaged over eight carrier periods every two periods, with its error against the reading alone.

The table is from ``make records-overload`` on 2026-12-21, transistors, sample 0.

.. list-table::
   :header-rows: 1

   * - corner
     - weak level
     - out at 1 V rms
     - out, level alone
     - settled error
     - settling to 1 dB
     - run time
   * - tt
     - 100 uV, 1 mV, 10 mV
     - 0.748 V
     - 0.354, 0.462, 0.577 V
     - +0.007, +0.004, +0.003 dB
     - 0.91, 0.59, 0.53 us
     - 6.6 min
   * - ss_cold
     - 100 uV, 1 mV, 10 mV
     - 0.689 V
     - 0.319, 0.424, 0.533 V
     - +0.003, +0.004, +0.003 dB
     - 0.80, 0.71, 0.63 us
     - 6.8 min
   * - ff_hot
     - 100 uV, 1 mV, 10 mV
     - 0.796 V
     - 0.385, 0.494, 0.613 V
     - +0.005, +0.005, -0.001 dB
     - 3.39, 0.92, 0.44 us
     - 8.4 min

Every settled reading lies within 0.01 dB of the reading of the same level alone, so the overload leaves no lasting error. At ff_hot the 100 uV reading takes 3.39 us to come within 1 dB, which is longer than the 2 us that the specification's settling row and the recovery row allow for their 40 dB steps. Neither row covers an 80 dB step after 1 V rms, so no limit is missed, but the case is slower than either. A probe of the same case at ff_hot shows the cause. The offset loop ends the overload with the integrator at 1.711 V, and right after the step t1 carries a stored difference of -5 mV, which holds t5 limited at -0.59 V and out about 24 dB high. The integrator walks 18 mV down to 1.693 V over the next 3 us, t5 leaves its limit near 23 us, and out falls to its level within 0.5 us of that. At tt and ss_cold the stored offset is smaller and the reading is within 1 dB by 0.91 us.

Not run
-------

The overload record was run at tt, ss_cold and ff_hot only, with no mismatch. A mismatch sample stores a larger offset (the recovery bench bounds the OTA's offset at 0.5 % of V_L), so the ff_hot case with samples would be slower still, and it has not been run.
