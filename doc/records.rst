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
     - transistors, tt, ss_cold, ff_hot and ff_hot_lv_res_high
     - overload_CORNER.csv, overload.md
   * - records-distance
     - distance error from the worst conformance error
     - model records and the CI values when present
     - distance.md
   * - montecarlo
     - spread, margins and correlation of the bottom-of-range figures under mismatch
     - transistors and model, ff_hot and ff_hot_lv_res_high, seeds of its own
     - in build/montecarlo: montecarlo.rst, montecarlo.csv, samples.csv, correlation.csv, draws.csv

The model's law
---------------

``records-law`` reads the model at 201 levels, 0.5 dB apart from 10 uV to 1 V rms, at each of the five corners with no mismatch, once without noise and once with the chain's own noise (seed 1). Each curve is held against its own best-fit line over 100 uV to 100 mV. The lowest level read within 1 dB is the lowest level from which every level up to 100 mV lies within 1 dB of that line, and the highest is found the same way upward from 100 mV.

The table is from the commands of ``make records-law`` on 2026-12-21, model, sample 0, with the parameters of each corner's ``model_floor`` run. The run took 2.6 min for tt and ss_cold and 3.5 min for the other three, most of it in the readings with noise.

.. list-table::
   :header-rows: 1

   * - corner
     - noise
     - conformance
     - slope
     - intercept
     - lowest within 1 dB
     - highest within 1 dB
   * - tt
     - no
     - 0.513 dB
     - 5.534 mV/dB
     - -143.6 dBV
     - 44.7 uV
     - 178 mV
   * - tt
     - yes
     - 0.511 dB
     - 5.532 mV/dB
     - -143.7 dBV
     - 63.1 uV
     - 178 mV
   * - ss_cold
     - no
     - 0.527 dB
     - 5.281 mV/dB
     - -140.2 dBV
     - 35.5 uV
     - 168 mV
   * - ss_cold
     - yes
     - 0.519 dB
     - 5.278 mV/dB
     - -140.3 dBV
     - 50.1 uV
     - 168 mV
   * - ff_hot
     - no
     - 0.568 dB
     - 5.689 mV/dB
     - -147.2 dBV
     - 59.6 uV
     - 251 mV
   * - ff_hot
     - yes
     - 0.558 dB
     - 5.684 mV/dB
     - -147.3 dBV
     - 66.8 uV
     - 251 mV
   * - ss_cold_res_low
     - no
     - 0.567 dB
     - 5.460 mV/dB
     - -138.9 dBV
     - 29.9 uV
     - 178 mV
   * - ss_cold_res_low
     - yes
     - 0.553 dB
     - 5.457 mV/dB
     - -138.9 dBV
     - 47.3 uV
     - 178 mV
   * - ff_hot_lv_res_high
     - no
     - 0.627 dB
     - 5.291 mV/dB
     - -146.5 dBV
     - 50.1 uV
     - 200 mV
   * - ff_hot_lv_res_high
     - yes
     - 0.616 dB
     - 5.288 mV/dB
     - -146.6 dBV
     - 70.8 uV
     - 200 mV

The model meets the specification's 1 dB conformance at every corner, with and without noise, the worst being 0.627 dB at ff_hot_lv_res_high. The law stays within 1 dB of its line from 30 to 60 uV without noise, and the chain's noise raises that bottom to 47 to 71 uV. The top lies at 168 to 251 mV, where the first detector saturates. Note that these curves have no mismatch, whereas the CI rows of the model draw three samples.

Fading
------

``records-fading`` draws a complex Gaussian envelope with the classical Doppler spectrum, S(f) proportional to 1/sqrt(1 - (f/f_D)^2) inside |f| < f_D, by shaping seeded white noise in frequency (seed 7, 2^19 samples), and scales the record to its mean power, so that its magnitude is a Rayleigh envelope of the chosen rms level. Each instant is read through the model's law without noise as if the level were static, and the readings then pass through the filter's two real poles (1.10 to 1.82 MHz over the corners, a double pole in the fit). The quasi-static reading holds because the envelope moves slowly against the chain's own bandwidth. The mean reading is converted into an input level through the best-fit line of the same corner and compared with the record's mean power. The log of a Rayleigh envelope averages 10 log10(e^-gamma) = -2.51 dB under its mean power (gamma being Euler's constant), with a spread of 5.57 dB, and the tests check that figure on an ideal law.

The records run at f_D of 10 Hz and 100 Hz (32 samples a Doppler period, 1638 s and 164 s long) and 100 kHz (20 samples a time constant of the upper pole, about 19 ms long). At 10 Hz and 100 Hz the filter has no effect, so both are the same sequence of samples and give the same figures. The table is from the command of ``make records-fading`` on 2026-12-21, model, sample 0, and gives the range over the five corners. The column "less the law's own error" takes out the steady law's error at the mean level. The run took 13 s.

.. list-table::
   :header-rows: 1

   * - mean power
     - f_D
     - mean reading less mean power
     - less the law's own error
     - spread of the reading
   * - 100 uV
     - 10 and 100 Hz
     - -2.15 to -1.63 dB
     - -2.03 to -1.93 dB
     - 4.25 to 4.57 dB
   * - 100 uV
     - 100 kHz
     - -2.18 to -1.61 dB
     - -2.06 to -1.97 dB
     - 4.18 to 4.57 dB
   * - 1 mV
     - 10 and 100 Hz
     - -2.58 to -2.46 dB
     - -2.59 to -2.40 dB
     - 5.51 to 5.68 dB
   * - 1 mV
     - 100 kHz
     - -2.66 to -2.49 dB
     - -2.62 to -2.38 dB
     - 5.45 to 5.66 dB
   * - 10 mV
     - 10 and 100 Hz
     - -2.43 to -2.32 dB
     - -2.71 to -2.33 dB
     - 5.49 to 5.58 dB
   * - 10 mV
     - 100 kHz
     - -2.51 to -2.31 dB
     - -2.74 to -2.38 dB
     - 5.44 to 5.59 dB
   * - 100 mV
     - 10 and 100 Hz
     - -2.95 to -2.78 dB
     - -2.49 to -2.21 dB
     - 5.23 to 5.33 dB
   * - 100 mV
     - 100 kHz
     - -3.00 to -2.84 dB
     - -2.53 to -2.21 dB
     - 5.11 to 5.36 dB

From 1 mV to 100 mV the model reads a Rayleigh signal 2.2 to 2.7 dB under its mean power once the law's own error is taken out, close to the -2.51 dB of an ideal log law. At 100 uV the deep fades fall into the bottom of the law, which reads them high, so the offset shrinks to about -2.0 dB and the spread to about 4.4 dB. At 100 mV the peaks reach the top of the law and the mean reading falls a further 0.3 to 0.5 dB. At 100 kHz the filter's poles, more than ten times faster than the fading, change the spread by at most 0.14 dB, so a fading record would have to move faster than about 1 MHz before the filter averages it.

Distance error
--------------

A received level maps to distance through RSSI = -10 n log10(d) + P1. A reading e dB above the true level gives an estimated distance 10^(-e/(10 n)) times the true one. A conformance band of +-e is quoted as 100 (10^(|e|/(10 n)) - 1) %, the overestimate of a reading |e| dB low, because it is larger than the underestimate that a reading |e| dB high gives. ``records-distance`` applies it to the worst conformance error of the model's law records and to the rows of ``law.conf_db`` in the values of a CI run in build/signoff/rssi, where present. No CI values were present for this record, so the table adds the transistor figures that the README gave from the CI run of 2026-12-20. The clean-clone CI run of 2026-12-21 reads the same worst figures (0.92 and 0.98 dB).

.. list-table::
   :header-rows: 1

   * - worst conformance error
     - source
     - n = 2
     - n = 3.5
   * - 1.0 dB
     - limit of the specification
     - 12.2 %
     - 6.8 %
   * - 0.627 dB
     - model without noise, ff_hot_lv_res_high, sample 0 (records-law)
     - 7.5 %
     - 4.2 %
   * - 0.616 dB
     - model with noise, ff_hot_lv_res_high, sample 0 (records-law)
     - 7.4 %
     - 4.1 %
   * - 0.98 dB
     - transistors, ff_hot_lv_res_high, sample 2 (row conformance_crossings)
     - 11.9 %
     - 6.7 %
   * - 0.92 dB
     - transistors, ff_hot, sample 2 (row conformance)
     - 11.2 %
     - 6.2 %

Weak signals after an overload
------------------------------

The deck ``sweeps/overload.sp`` (run through ``sweeps/records.toml``, which includes ``signoff/rssi.toml``) drives the chain with 1 V rms from the 1 kohm source for 20 us, then steps the envelope down within 10 ns to 100 uV, 1 mV or 10 mV and runs on to 30 us. The same deck reads each weak level alone, as the law bench does, and the slope between the 100 uV and 10 mV readings alone converts volts of out into dB. The settled reading is out averaged over eight carrier periods before 30 us. The settling time is measured on out itself, to within 1 dB of the settled reading. build/records/overload_CORNER.csv holds out averaged over eight carrier periods every two periods, with its error against the reading alone.

The table is from the commands of ``make records-overload``, run one corner at a time on 2026-12-21, transistors, sample 0.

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
   * - ff_hot_lv_res_high
     - 100 uV, 1 mV, 10 mV
     - 0.735 V
     - 0.354, 0.457, 0.568 V
     - +0.010, +0.012, +0.008 dB
     - 0.85, 0.80, 0.71 us
     - 8.6 min

Every settled reading lies within 0.012 dB of the reading of the same level alone, so the overload leaves no lasting error. At ff_hot the 100 uV reading takes 3.39 us to come within 1 dB, which is longer than the 2 us that the specification's settling row and the recovery row allow for their 40 dB steps. Neither row covers an 80 dB step after 1 V rms, so no limit is missed, but the case is slower than either. A probe of the same case at ff_hot shows the cause. The offset loop ends the overload with the integrator at 1.711 V, and right after the step t1 carries a stored difference of -5 mV, which holds t5 limited at -0.59 V and out about 24 dB high. The integrator walks 18 mV down to 1.693 V over the next 3 us, t5 leaves its limit near 23 us, and out falls to its level within 0.5 us of that. At the other three corners the reading is within 1 dB by 0.91 us. Their integrators end the overload at 1.39 V (tt), 1.05 V (ss_cold) and 1.30 V (ff_hot_lv_res_high), and the offsets stored there were not probed.

Monte Carlo at the hot corners
------------------------------

``make montecarlo`` draws mismatch at the hot corners through ``sweeps/montecarlo.toml``, which includes ``signoff/rssi.toml`` and adds the row with samples that ``floor_noise`` lacks there. ``MC_RECORD`` lists the record's parts as CORNER:SEED, by default two seeds at ff_hot_lv_res_high (11 and 21) and one at ff_hot and ss_hot_res_high (11). A command with ``--seed s`` draws sample k with ngspice seed s * 10000 + k, where CI's sample k uses seed k. For each part three commands run: law, floor, model_floor, reference and servo with 16 samples (``MC_SAMPLES``), floor_noise with 8 (``MC_NOISE_SAMPLES``) and model, whose agreement needs its own transistor law, with 4 (``MC_MODEL_SAMPLES``). ``MC_JOBS`` runs (4 by default) go at once in each command, and each command is a make target of its own (``build/montecarlo/CORNER-seedSEED/PART/done``), so ``make -j 4`` runs four commands at once and an interrupted record goes on where it stopped. A command whose rows miss (the record is run to find such samples) does not stop the record. The tables then check that every part holds exactly the expected number of sample runs of each bench and that every run printed its figures, and fail otherwise. Runs without a sample, which some rows add at each corner, are left out of the record.

The benches of the chain (law, floor, floor_noise, model and model_floor) build it from the same instances in the same order, so sample k draws the same mismatch in each of them. The record shows this in draws.csv and in its last table. Out at rest is read by floor and by the model's chain deck in both model benches, and out at 100 uV by law, floor and floor_noise, each sample against the spread between samples. The reference and servo benches build circuits of their own, whose sample k draws other devices than the chain's. Their figures (``reference.vref_eff_v``, V_REF as the detector tails see it, and ``servo.cell_gain``) stand in the same line of samples.csv, but their correlation with the chain's figures is marked as another draw.

``measure/montecarlo.py`` reads every figure that a sample's runs printed (``name = value`` lines in the logs of its deck or command and of its post step) and writes the tables. For each figure at each corner and seed, and pooled over a corner's seeds where it has several, they give the mean, the sigma over samples, the least, the greatest and the worst value, and the margin from the mean to the nearer bound in sigma. The worst value is the one nearest to or furthest past a bound, or the largest in magnitude where the figure has none. The bounds are those of the configuration's rows on the figure (conformance 1.0 dB, no-signal readings 50 uV, agreement 0.5 dB, slope 4.8 to 7.2 mV/dB, V_REF 0.879 to 1.031 V, cell gain 5.044 to 5.356). A second column holds the budgets of the architecture (Bottom of the range under mismatch): conformance 0.80 dB on ``law.conf_db``, and 45 uV on ``model_floor.floor_uv`` and ``floor_noise.floor_uv``. correlation.csv holds Pearson's r of ``law.err_100u_db`` with every other figure over the samples of one corner, from three samples on. regression.csv holds the least-squares fit of the same error over a corner's pooled samples on the model's read of each sample: the gain to t5 at the carrier (the five cells' gains in dB), the no-signal reading from offsets, t5's offset at rest and each detector's step. For each figure it gives the coefficient in the joint fit, the same scaled by the spreads (beta), r squared of the figure alone and r squared of the joint fit, which needs two samples more than it has figures. Figures that the model benches print beyond these enter every table as they appear.

The record on pooled seeds below was made by ``make -k -j 4 montecarlo MC_JOBS=2`` on 2026-12-22, on commit 14af6e2 (the circuit of the clean-clone run in the README), on the transistors with the drawn stage extracted and on the model. It ran at nice 10 beside that CI run, and ``measure/montecarlo.py`` checked every part's runs. Conformance and the no-signal readings are in dB and uV, and "over" counts the samples past the architecture's budget (0.80 dB, 45 uV) or the row's bounds (5.044 to 5.356).

.. list-table::
   :header-rows: 1

   * - corner, seed
     - conformance (16 a seed): range, mean, sigma
     - model_floor with noise (16)
     - floor_noise (8)
     - servo's own gain (16): range, sigma
     - agreement (4)
   * - ff_hot_lv_res_high, 11
     - 0.27 to 0.76, 0.51, 0.14
     - 41.2 to 46.8, 5 over
     - 42.4 to 46.9, 3 over
     - 5.097 to 5.467, 1.8 %, 2 over
     - 0.14 to 0.22
   * - ff_hot_lv_res_high, 21
     - 0.37 to 0.67, 0.52, 0.10
     - 42.5 to 46.9, 7 over
     - 41.7 to 45.9, 1 over
     - 5.145 to 5.482, 1.6 %, 1 over
     - 0.11 to 0.17
   * - ff_hot_lv_res_high, pooled
     - 0.27 to 0.76, 0.51, 0.12
     - 41.2 to 46.9, 12 of 32 over
     - 41.7 to 46.9, 4 of 16 over
     - 5.097 to 5.482, 1.7 %, 3 of 32 over
     - 0.11 to 0.22
   * - ff_hot, 11
     - 0.26 to 0.72, 0.48, 0.13
     - 37.1 to 42.2
     - 39.0 to 42.9
     - 5.098 to 5.459, 1.8 %, 1 over
     - 0.24 to 0.34
   * - ss_hot_res_high, 11
     - 0.33 to 0.67, 0.48, 0.11
     - 40.6 to 46.0, 2 over
     - 41.7 to 46.1, 2 over
     - 5.115 to 5.463, 1.7 %, 2 over
     - 0.11 to 0.18

Every one of the 64 law samples holds 0.80 dB (worst 0.76 dB), and the conformance's sigma is 0.12 dB or less at ff_hot_lv_res_high and ss_hot_res_high and 0.13 dB at ff_hot. The no-signal reading with noise misses the 45 uV budget in 14 of 64 samples on the model and 6 of 32 on transistors with injected noise, at ff_hot_lv_res_high and ss_hot_res_high, where the chain's noise is highest. The servo's own bench spreads the gain by 1.6 to 1.8 % sigma, against 1.20 to 1.27 % over CI's eight samples, and six of its 64 samples lie over 5.356. Its sample k draws other devices than the chain's. Against the former circuit's record of seed 11 below, the conformance's mean fell from 0.55 to 0.48 dB at ff_hot and from 0.63 to 0.51 dB at ff_hot_lv_res_high, and its worst moved from 0.70 to 0.72 dB and from 0.75 to 0.76 dB.

The least-squares fit of the error at 100 uV on nine figures explains 98 to 99 % of its variance at each corner, which with 16 samples a corner (32 at ff_hot_lv_res_high) is a loose fit. The no-signal reading from offsets carries the largest weight at every corner (beta 0.9 to 2.1, r squared alone 0.46 to 0.53), then det4's step (beta -0.31 to -0.58, r squared alone 0.23 to 0.40) and the gain to t5 (beta 0.4 to 1.5 with the reading from offsets held, which leaves the gain's other path, the slope). t5's offset at rest adds nothing (beta under 0.03), so the loop's residual is not where the spread comes from.

The record of the former circuit follows. The record below was made by ``make -j 3 montecarlo MC_JOBS=3`` on 2026-12-21, on the transistors with the drawn stage extracted and on the model, seed 11. It was started on commit 03aa34c, and the model benches ran with the reported figures of commit 56a1879 (each cell's gain and each tap's offset) and the model's propagation of commit f5df621, whose results are identical to the last bit. No circuit, deck or law that the record reads changed between them. Its ff_hot part completed except three of the eight floor_noise samples (110006 to 110008), which timed out while the machine ran a sign-off run at a higher priority, and its ff_hot_lv_res_high part was stopped for the same reason. Both were run again on commit 0cc2601, whose circuits and decks are those that the record read (only the tables' own checks of the expected runs came after it): the three commands of ff_hot_lv_res_high by hand with the record's seed and counts (``-j 3``, ``-j 2`` and ``-j 1``), and floor_noise at ff_hot with all eight samples, of which the first five repeated the earlier run to the printed digit. The tables of ff_hot_lv_res_high come from ``measure/montecarlo.py`` over that corner's folders. The benches of the chain drew the same mismatch in each sample: out at rest agreed to the printed digit between floor, model_floor and model, and out at 100 uV to 0.044 mV between law, floor and floor_noise, against spreads of 43.2 mV and 44.6 mV between samples.

.. list-table::
   :header-rows: 1

   * - figure
     - corner
     - samples
     - mean
     - sigma
     - worst
     - limit
     - margin (sigma)
     - budget
     - margin to budget (sigma)
   * - conformance, transistors (dB)
     - ff_hot
     - 16
     - 0.548
     - 0.103
     - 0.70
     - <= 1
     - 4.4
     - <= 0.8
     - 2.4
   * - error at 100 uV, transistors (dB)
     - ff_hot
     - 16
     - 0.542
     - 0.111
     - 0.70
     - 
     - 
     - 
     - 
   * - slope, transistors (mV/dB)
     - ff_hot
     - 16
     - 5.766
     - 0.109
     - 5.61
     - 4.8 to 7.2
     - 8.8
     - 
     - 
   * - no-signal reading from offsets, transistors (uV)
     - ff_hot
     - 16
     - 22.72
     - 2.05
     - 26.0
     - <= 50
     - 13.3
     - 
     - 
   * - no-signal reading with noise, model (uV)
     - ff_hot
     - 16
     - 40.77
     - 1.50
     - 43.1
     - <= 50
     - 6.2
     - <= 45
     - 2.8
   * - no-signal reading with injected noise, transistors (uV)
     - ff_hot
     - 8
     - 43.21
     - 0.86
     - 44.1
     - <= 50
     - 7.9
     - <= 45
     - 2.1
   * - model against transistors (dB)
     - ff_hot
     - 4
     - 0.532
     - 0.054
     - 0.61
     - <= 0.5
     - -0.6
     - 
     - 
   * - V_REF seen by the tails (own draw) (V)
     - ff_hot
     - 16
     - 0.9581
     - 0.0191
     - 0.992
     - 0.879 to 1.031
     - 3.8
     - 
     - 
   * - servo-biased stage gain (own draw)
     - ff_hot
     - 16
     - 5.2707
     - 0.1268
     - 5.501
     - 5.044 to 5.356
     - 0.7
     - 
     - 
   * - conformance, transistors (dB)
     - ff_hot_lv_res_high
     - 16
     - 0.626
     - 0.099
     - 0.75
     - <= 1
     - 3.8
     - <= 0.8
     - 1.8
   * - error at 100 uV, transistors (dB)
     - ff_hot_lv_res_high
     - 16
     - 0.626
     - 0.099
     - 0.75
     - 
     - 
     - 
     - 
   * - slope, transistors (mV/dB)
     - ff_hot_lv_res_high
     - 16
     - 5.427
     - 0.096
     - 5.29
     - 4.8 to 7.2
     - 6.6
     - 
     - 
   * - no-signal reading from offsets, transistors (uV)
     - ff_hot_lv_res_high
     - 16
     - 24.85
     - 1.68
     - 27.4
     - <= 50
     - 14.9
     - 
     - 
   * - no-signal reading with noise, model (uV)
     - ff_hot_lv_res_high
     - 16
     - 44.13
     - 1.34
     - 46.1
     - <= 50
     - 4.4
     - <= 45
     - 0.6
   * - no-signal reading with injected noise, transistors (uV)
     - ff_hot_lv_res_high
     - 8
     - 46.50
     - 1.07
     - 48.1
     - <= 50
     - 3.3
     - <= 45
     - -1.4
   * - model against transistors (dB)
     - ff_hot_lv_res_high
     - 4
     - 0.396
     - 0.038
     - 0.43
     - <= 0.5
     - 2.7
     - 
     - 
   * - V_REF seen by the tails (own draw) (V)
     - ff_hot_lv_res_high
     - 16
     - 0.9577
     - 0.0205
     - 0.994
     - 0.879 to 1.031
     - 3.6
     - 
     - 
   * - servo-biased stage gain (own draw)
     - ff_hot_lv_res_high
     - 16
     - 5.2953
     - 0.0960
     - 5.468
     - 5.044 to 5.356
     - 0.6
     - 
     - 

At ff_hot the record holds the architecture's conformance budget of 0.80 dB (worst 0.70 dB, 2.4 sigma from the mean) and the specification's 1 dB (4.4 sigma). The no-signal reading with noise reads 38.4 to 43.1 uV on the model, under the 45 uV budget, and 41.5 to 44.1 uV on transistors with injected noise over eight samples. The model misses its 0.5 dB agreement in three of four samples (0.51 to 0.61 dB), as CI's ff_hot samples do. The servo's own bench, in its own draw, reads a stage gain above the ``cell_gain`` row's 5.356 in five of 16 samples. doc/design_notes.rst (Bottom of the range under mismatch) names the mechanism from these samples.

At ff_hot_lv_res_high the conformance reads 0.43 to 0.75 dB, inside the 0.80 dB budget by 1.8 sigma. The no-signal reading with noise misses the architecture's 45 uV budget, though not the specification's 50 uV: 42.0 to 46.1 uV on the model (six of 16 samples over 45 uV) and 44.8 to 48.1 uV on transistors with injected noise (seven of eight over 45 uV). Noise sets it there (46.7 uV at the corner without mismatch), as in R26, and the offsets move it by about 4 uV. The model agrees with every one of its four samples within 0.5 dB (0.35 to 0.43 dB). The servo's own bench again reads a stage gain above 5.356 in five of 16 samples (5.14 to 5.47). Over the 16 samples the error at 100 uV correlates with the model's no-signal reading with noise (r = +0.89), with the no-signal reading from offsets (+0.70), with t5's offset at rest (+0.51), with det4's step (-0.65) and with the gain to t5 at the carrier (-0.42, 68.9 dB mean, sigma 0.65 dB), whose correlation with the reading from offsets is -0.91.

Not run
-------

The distance record found no CI values in build/signoff/rssi, because CI was not run here. The model's records have no mismatch samples. The overload record was run at four corners only (ss_cold_res_low was left out), with no mismatch. A mismatch sample adds the OTA's own offset to what the loop stores (the recovery bench bounds it at 0.5 % of V_L), so the ff_hot case may be slower with samples. It has not been run.
