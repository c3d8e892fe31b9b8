Design review of the plan
=========================

The plan was reviewed before design work by reviewers who had only the specification and the plan. They worked cases by hand and with a short law model, and reported the faults below. A second reading of the plan added the cases S1 to S4. No limit of the specification was eased for any of them. The column "covered by" names the bench, or the row of ``signoff/rssi.toml``, that shows the case. A case whose run does not exist yet is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 38 10 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A gain servo whose replica was a quarter-size pair forced to a full cell's gm would drive the cell tails to about 1 mA. With a 6 mV replica input its offset moved every cell's gain by about 5 % together, and output resistance was outside the loop.
     - blocks rows
     - The replica has the cell's W/L and current density with loads m R_L, its outputs at the cells' common mode. Its output difference is compared with I_x R_b against an input of I_x R_a, R_b/R_a = 4.5 from one resistor unit, with an input of 15 to 25 mV.
     - ``servo`` (pm_deg, cell_gain), row ``cell_gain`` with 8 samples, ``law`` with 3 samples
   * - R2
     - The noise bandwidth was budgeted against the DC gain. Against the 10.7 MHz gain, as the bench measures it, it reached 29.5 MHz at ff_hot.
     - costs margin
     - Cell pole at 40 MHz at tt (31 to 50 MHz over corners), giving 24 MHz at tt and 27.5 MHz at ff_hot.
     - ``nbw`` at three corners, ``lim_cell_ac`` (fp_mhz)
   * - R3
     - A PMOS diode sits near 0.45 V at 1.62 V and ss_cold, below the sources of the NMOS detector and OTA pairs, so a plain PMOS fold starves.
     - blocks rows
     - NMOS first. Mirrors are level shifted by an NMOS follower, and no plain PMOS diode sits under an NMOS stage.
     - ``lim_cell_limit`` and ``fwr_law`` (headroom_v) at ss_cold, ``func`` at ss_cold
   * - R4
     - An NMOS follower with its body at vss needs 0.88 V of V_GS at ss_cold, and a PMOS follower starts 1.1 V up, so either leaves the output range.
     - blocks rows
     - NMOS follower in an isolated p-well with its body on its source.
     - ``func`` rows ``out_low`` and ``out_top`` (out from no signal to a 1 V rms overload)
   * - R5
     - After a long strong signal the loop balances the OTA's offset through the duty cycle of t5. The offset left behind then delays the reading after a step down.
     - blocks a row
     - Small OTA offset. The bound of a full range crossing in 1 us was found impossible (S2).
     - ``recovery`` (row ``settling_after_history``), see S2
   * - R6
     - Rb = 200 kohm with Cc = 5 pF put the coupling corner close to the loop's corner, and Rb's noise raised the floor to 56 uV.
     - costs margin
     - Rb of 1 Mohm and Cc of 10.4 pF, so the coupling corner is 25 times under the loop's.
     - ``input_noise`` (rows ``input_noise`` and ``bias_resistor_noise``, reported)
   * - R7
     - The slope was budgeted with the DC gain, giving 6.88 mV/dB at ss_cold.
     - costs margin
     - dI_D R_F = 76 mV per 12.7 dB tap.
     - ``law`` (slope) at three corners with 3 samples
   * - R8
     - With the gain held and gm/Id = 14, V_L spans 0.46 to 0.83 V, so the limited device enters triode at ff_hot.
     - costs margin
     - Pairs near weak inversion (gm/Id about 20, I_T about 170 uA).
     - ``lim_cell_limit`` (vl_v, headroom_v) at ff_hot and at the crossing
   * - R9
     - All rows need about 110 CPU minutes, not 60.
     - costs margin
     - Circuit faults aim at short rows, a ``law`` run stays within 4 CPU minutes.
     - CPU time of each bench in the README
   * - R10
     - A 10 uA OTA needs a 340 pF integrator for a 0.4 MHz corner.
     - minor
     - Gm of the OTA about 1 uS for a capacitor of about 20 pF.
     - ``loop`` (fhp_mhz, pm_deg), ``offset_loop_gm``
   * - R11
     - A 120 mV half-scale puts the law's bottom knee 2.6 dB under 100 uV, 0.8 dB of error before mismatch.
     - blocks a row with mismatch
     - Planned: a half-scale of 80 to 85 mV rms. Built: the k = 4 rectifier reaches 95 to 122 mV over the corners, because the slope factor of nfet_01v8 is about 1.5, so the planned fix was not made. The knee was moved down instead by the cell gain of 5.0 (R13).
     - ``fwr_law`` (half_mv), row ``error_at_100u`` with 3 samples, and R13
   * - R12
     - Six rectifiers idle at four full-scale steps, so the summing node spans 0.32 to 0.80 V, which clips either follower.
     - blocks rows
     - Built: R_F to vss after a level-shifted fold. No replica rectifier was built. The idle current is kept, and out's no-signal level is set by a replica of the follower's V_GS that lifts the filter node (S4, R21).
     - rows ``out_low`` and ``out_top``, ``out_filter_dc``
   * - S1
     - The gain servo has a second stable state with its tail gate at the rail, reached when vdd ramps up, and no bench powered the circuit up.
     - blocks rows
     - The servo's tail current is limited by a copy of IBIAS to just above its ff_hot need.
     - ``startup`` (gain after a fast and a slow vdd ramp)
   * - S2
     - With t5 limited the correction slews at 2 pi fhp V_L / A^5 whatever Gm and C are, so a full range crossing takes 28 us or more against the 1 us budget, and recovery from the range ends cannot meet the 2 us settling row.
     - blocks a row
     - The budget is replaced by a bound on the offset left by a lasting strong signal, x = (pi/2) a (V_os/V_L), with V_os/V_L the larger of the sample's own OTA offset and 0.5 %, which covers cell-5 load mismatch. Steps to 1 mV after 100 mV and to 100 uV after 10 mV start from either sign of x. The stored offset stays under the signal's peak, so t5 is never pinned and the loop recovers in well under 1 us.
     - ``recovery`` (row ``settling_after_history``, 3 samples at three corners)
   * - S3
     - Conformance is never checked with mismatch and noise together: ``law`` has samples and no noise, the model has noise and no samples.
     - blocks a row
     - The model carries each sample's offsets, taken from the chain's rest point, and the chain's noise through its limiters in one curve, and the locked row holds that curve's conformance at three corners with three samples each.
     - ``model`` (row ``model_conformance``)
   * - S4
     - The output is the filter node less the follower's V_GS. At ss transistors with low resistors the output can fall to 0.09 V, and no bench reported its distance from the rails.
     - blocks rows
     - The no-signal level is set from a replica of the follower's V_GS.
     - rows ``out_low`` and ``out_top`` at every corner; run once at the crossings outside CI (0.226 V at ss with low resistors)

Review of the first circuit
---------------------------

The first circuit was read as netlists and simulated at its corners, with a .noise breakdown of the chain and a time-domain law model with Gaussian noise, and the revised plan was then read by a reviewer who had only the specification and the plan. The cases below came from both. A check of supply ripple on the first circuit added R24. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 38 10 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R13
     - With the chain's own noise injected at the input, the first circuit read 50.0 uV with no signal at tt and 55.8 uV at ff_hot. At a cell gain of 4.5 the best-fit line meets the pedestal near 33 uV before any noise, and 100 uV sits on the law's knee.
     - blocks a row
     - Cell gain 5.2 from a servo ratio of 26 : 5 resistor units, and less chain noise (R14). Budget 40 uV with noise. The estimate reads 33.5 to 46.7 uV over the five corners, under the row's 50 uV and over the budget at tt, ff_hot and ff_hot_lv_res_high.
     - own row ``floor_noise`` (an estimate on transistors) at five corners, and the locked row ``floor`` on the model (``model_floor``), with own rows at the two crossings
   * - R14
     - Chain noise referred to the 10.7 MHz gain was 46 uV at tt and 51 uV at ff_hot against 32 to 37 uV, nearly half of it the first pair's thermal noise.
     - blocks a row with R13
     - Cells at about 270 uA with R_L of about 1.9 kohm and 360 um pairs, a filtered correction reference, 3 Mohm input bias resistors, all five cells identical. The chain reads 32.5 to 46.1 uV and misses at ff_hot and ff_hot_lv_res_high after three recorded attempts (design notes), and stays open.
     - own gating row ``input_noise`` (42 uV) at five corners
   * - R15
     - The detector current copied the constant IBIAS, so the slope followed R_F and read 4.4 mV/dB at ss, -40 C, 1.62 V with low resistors.
     - blocks rows at a crossing
     - Detector tails and the pedestal take V_REF/R_U from a slope reference in ``bias``, with R_U the resistor unit of R_F and V_REF the V_GS of an nfet_01v8 near its zero-TC density.
     - locked ``slope`` and ``function``, own rows ``slope_crossings``, ``detector_step``, ``slope_reference``, ``startup_reference_fast`` and ``_slow``
   * - R16
     - The crossings of the ranges ran only once outside CI, so a regression there went unseen.
     - costs margin
     - The corners ``ss_cold_res_low`` and ``ff_hot_lv_res_high`` join the configuration, with own rows for the locked rows that name their corners.
     - every row at five corners in CI, own rows ``conformance_crossings``, ``slope_crossings``, ``floor_offsets_crossings``
   * - R17
     - The level-shifted mirrors of both OTAs and the correction reference rang near 2 MHz in the first circuit, and the fold's regulation had no stability figure.
     - costs margin
     - Each local loop is shown by the overshoot of a small current step at one of its nodes (at most 10 %), and the slope reference by a loop break (at least 60 degrees).
     - own rows ``local_loops`` (bench ``stability``) and ``slope_reference_margin`` (bench ``reference``)
   * - R18
     - This table said that R11's half-scale and R12's replica rectifier were built, and neither was.
     - minor
     - R11 and R12 now say what was built.
     - this table
   * - R19
     - Recovery from each end of the integrator's range takes 50 us or more, because the correction slews at most 2 pi f_hp V_L / A^5 while t5 never exceeds V_L.
     - blocks a row as written
     - The bound is on the offset stored by a lasting strong signal (S2), as the ``recovery`` bench already runs it.
     - row ``settling_after_history``
   * - R20
     - The offset loop's gain grows as A^5, so at A = 5.2 with the first circuit's Gm/C the high-pass corner would double and the margin fall to 34 to 44 degrees.
     - blocks a row
     - Loop gain retuned for the lower R_L and the higher A, with a gate-capacitor integrator whose oxide does not follow the resistor corner, and a zero across each OTA source resistor. The corner spans 0.24 to 0.38 MHz with 66 to 77 degrees, 0.01 MHz under the planned 0.25 MHz at ff_hot_lv_res_high.
     - locked ``loop_phase_margin`` and ``highpass_corner`` at five corners
   * - R21
     - At 1.62 V, with 14 dB a stage and V_REF high, the top of out leaves the fold's PMOS about 0.1 V.
     - costs margin
     - Wider fold and bank PMOS, a follower at half its current density, and a filter-node lift of 8/9 of the follower's V_GS.
     - own rows ``out_low``, ``out_top``, ``out_top_reference_high`` and ``fold_headroom`` (0.1 V, V_REF 8 % high) at five corners
   * - R22
     - V_L grows with A at a held gm/Id, and at ff, 85 C, 1.62 V a gain of 5.5 would leave the limited device in triode.
     - costs margin
     - A = 5.0 and wider pairs. The effective gm/Id at ff_hot is 17.6, under the 19.5 planned, and the headroom holds at every corner.
     - own row ``cell_headroom`` at five corners
   * - R23
     - More cell current raises the first pair's gm, so the correction current for 15 mV at the input outgrows the loop's budget. Power and CI time grow.
     - costs margin
     - Correction tail of 58 uA, and the row's bound recomputed with the highest servo gain and the lowest R_L of the five corners.
     - own row ``correction_range``, ``power``, the CI run log
   * - R24
     - The correction pair compared the integrator, on its capacitor to vss, with a reference built down from vdd, so supply ripple entered t1 as a difference (-39 dB at 1 MHz).
     - blocks the bottom of the range on a real supply
     - The reference reaches the pair through a 2 kHz filter to vss.
     - own row ``supply_rejection`` at five corners


Review of the drawn and modelled circuit
----------------------------------------

The circuit with the drawn stage and the model was read as netlists, benches, layout script and plots, CI was run on a clean clone, a reviewer read the whole design for faults, and a Monte Carlo draw with seeds that CI does not use was run at the hot corners and at two skewed corners. The cases below came from that reading. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 38 10 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R25
     - Conformance at 85 C rested on two or three samples a corner. Eight more samples at each of ff_hot and ff_hot_lv_res_high read 0.40 to 0.95 dB, always worst at 100 uV, with a mean of 0.71 dB and a sigma of 0.20 dB, so about one sample in fifteen would miss 1 dB at 85 C. The same samples were worst at both corners, and two samples at ss_hot_res_high read 0.63 and 0.90 dB, so heat is the common factor.
     - blocks a row on a population
     - The mechanism is named from each detector's own current in the sample (R31), and the spread is then designed down: matched copies simulated as drawn (R27), slope-setting copies from large units, detectors deeper in weak inversion, and more carrier gain with a narrower noise band. The budget is 0.80 dB at most over 16 samples at each hot corner. The record of 16 samples at ff_hot (seed 11) reads 0.37 to 0.70 dB, and names the mechanism: the five cells' common gain, which the replica servo sets, spreads 0.85 dB (sigma) to t5 and moves the law's foot (doc/design_notes.rst, Bottom of the range under mismatch). At ff_hot_lv_res_high the same seed reads 0.43 to 0.75 dB, with the same mechanism (r = +0.70 between the error at 100 uV and the reading from offsets, -0.91 between that reading and the gain to t5).
     - ``make montecarlo`` (16 samples with their own seeds at the hot corners, doc/records.rst), rows ``conformance`` and ``conformance_crossings``
   * - R26
     - The no-signal reading with noise at ff_hot_lv_res_high read 45.8 to 48.8 uV on the model (locked row ``floor``) and 45.9 to 50.0 uV on transistors with injected noise, over four samples of the same draw. Noise sets it (46.1 uV of chain noise there), and the offsets move it by about 4 uV.
     - blocks a row on a population
     - Less noise in the band that the detectors see, at no added power: a narrower noise bandwidth (27.2 MHz against the 30 MHz row) from cells whose pole sits nearer the carrier, with the DC gain raised to hold the carrier gain, or more cell current within 3.6 mW. The budget is 45 uV at most over 16 samples, on the model and on ``floor_noise``. At ff_hot the record reads 38.4 to 43.1 uV on the model (16 samples) and 41.5 to 44.1 uV with injected noise (eight samples). At ff_hot_lv_res_high it reads 42.0 to 46.1 uV on the model and 44.8 to 48.1 uV with injected noise, over the budget in six of 16 and seven of eight samples, so the budget is not met there. A pole nearer the carrier would widen the noise band instead, because the cells' poles already sit near the least noise bandwidth, so the case stays open.
     - ``make montecarlo`` (``model_floor`` and ``floor_noise`` with samples), rows ``floor``, ``floor_crossings`` and ``floor_noise``
   * - R27
     - Eighteen MOS instances carried ``m=N`` without ``mult=N``. The PDK scales mismatch by 1/sqrt(l w mult), so each simulated N copies that shared one unit's error. Seven w=1 l=2 units written as ``m=7`` spread 2.74 % against 1.21 % with ``mult=7`` and 1.30 % as seven instances (16 seeds at tt). The IBIAS master, det0's tails, the lift mirrors, the reference's feed and the correction tail all overstated their error, so the samples were not those of the drawn circuit.
     - costs margin, misleads the design
     - Every multi-unit MOS of ip/ carries ``mult=N`` beside ``m=N``. At tt with the rows' own samples, V_REF seen by twelve tail units reads 0.911 to 0.994 V (``reference``, 8 samples, 0.909 to 1.005 V before), the servo-biased cell gain 5.082 to 5.303 (``servo``, 8 samples, 5.074 to 5.302 before) and the no-signal reading from offsets 20.0 to 26.7 uV (``floor``, 8 samples, 20.1 to 26.8 uV before).
     - tests/test_netlists.py, which fails on a MOS instance of ip/ with ``m=`` and no ``mult=``, rows ``slope_reference_mismatch``, ``cell_gain`` and ``floor_offsets``, and ``make montecarlo``
   * - R28
     - The bottom of out at 1.62 V was 0.242 V at the worst corner without mismatch, and three cases were never simulated for it: V_REF 8 % low, which the ``slope_reference`` row admits, the lift mirrors' mismatch (a 32 uA copy against an 18 uA one through about 38 kohm, so 1 % moves out by 7 to 12 mV), and the skewed corners ss-hot and ff-cold, where a V_GS near its zero-TC point moves the other way. The separate draw read V_REF 0.914 V at ff_cold_res_low and 0.993 V at ss_hot_res_high (0.948 to 0.954 V over the five CI corners), out down to 0.213 V in three samples at ss_cold_res_low, and the fold's headroom 0.116 V at ss_hot_res_high, all inside their rows and none guarded.
     - costs margin (unguarded corners)
     - The corners ``ss_hot_res_high`` (ss, 1.62 V, 85 C, high resistors and capacitors) and ``ff_cold_res_low`` (ff, 1.98 V, -40 C, low resistors and capacitors) join the configuration, so every row without its own list of corners runs there. ``out_filter_dc`` gives out and the fold's headroom with V_REF 8 % low as well as 8 % high, and ``func`` runs with three samples at ss_cold_res_low, where out is least. In one run of each bench after the change, V_REF read 0.914 V at ff_cold_res_low and 0.993 V at ss_hot_res_high (``reference``), out with V_REF 8 % low 0.220 V and the fold's headroom with V_REF 8 % low 0.239 V, both at ss_cold_res_low, and the fold's headroom with V_REF 8 % high 0.127 V at ss_hot_res_high (``out_filter_dc`` at seven corners), and out 0.230 to 0.258 V over three samples at ss_cold_res_low (``func``).
     - own rows ``out_low_reference_low``, ``fold_headroom_reference_low`` and ``out_low_mismatch``, with ``slope_reference``, ``out_low``, ``out_top``, ``function``, ``fold_headroom`` and ``out_top_reference_high`` at seven corners
   * - R29
     - Recovery after a lasting strong signal read 1.57 us of 2 us at ff_hot, and was not run at ff_hot_lv_res_high, where the loop's corner is lowest (0.236 MHz) and its Gm least. Three samples of the separate draw read 1.40 to 1.54 us there, so it held, unguarded.
     - costs margin (unguarded corner)
     - The row also runs at both crossings with three samples. In one run its samples read 0.95 to 1.17 us at ss_cold_res_low and 1.45 to 1.58 us at ff_hot_lv_res_high (``recovery``). The same three samples at ss_hot_res_high, where the loop's corner is nearly as low (0.240 MHz), read 1.38 to 1.50 us in one run outside any row.
     - own row ``settling_after_history_crossings``
   * - R30
     - CI took 82 minutes on a clean clone on one host (583 CPU-minutes) and 35 minutes on another, against a limit of 120 minutes. The law bench (27 %) and the model bench's own transistor law (26 %) dominate, and the Monte Carlo and the skewed corners add runs.
     - blocks landing
     - The time a run takes is cut, not what it covers. Each law run steps through its levels in one transient, each level held until its reading settles, and is shown against the law from rest within 0.02 dB at one corner and sample. The model bench's transistor law is run the same way, and so are the floor and func benches. The stepped law lies within 0.0125 dB of the law from rest at ff_hot_lv_res_high (samples 1 and 2) and took 383 against 853 CPU seconds at tt. The recovery bench's reference readings run 2.25 us instead of 6 us, and the model's propagation was made twice as fast with identical results. The budget is 450 CPU-minutes at most on that host, 200 run-minutes on the README's measure. The clean-clone run of a591414 took 76.9 minutes on 8 cores, within the 120 minute limit, but it shared the machine with a Monte Carlo record for its first 37 minutes, so whether the 200 run-minute budget holds on an unshared machine was not measured (README, Benches).
     - the README's table of bench times from the final clean-clone run
   * - R31
     - The model missed the locked agreement row (0.41 to 0.69 dB, six of nine samples out) at the bottom of the range, in the samples with the largest bottom error. It took each sample's tap offsets, gains and noise, but not each detector's own rest and full-scale current or cell 1's gain. In ss_cold sample 3, the worst, replayed through the model from the CI run's block parameters and law log, the difference was -0.69 dB at 100 uV, +0.52 dB from -64 to -48 dBV and -0.36 dB at the top, with the model's slope 2.8 % under the transistors' (5.36 against 5.52 mV/dB). The high bottom tilts the transistors' line, so the mid-range follows from the bottom and the slope.
     - blocks a locked row
     - A deck builds the chain from the law bench's instances in the same order, so it draws the sample's mismatch (shown on the taps at rest to 1 uV), and a 0 V source in each stage's iout reads each detector alone: its rest current, its full-scale current with every tap limited, and cell 1's carrier gain with the loop's lift taken out. The model takes them per sample. In the clean-clone run of a591414 the agreement reads 0.39 to 0.45 dB at tt and ss_cold and 0.54 to 0.58 dB at ff_hot, against 0.41 to 0.69 dB before. The rest is one smooth shortfall of the model's rectified current from the middle of the range up, because the limited taps switch faster in the chain than the model's one-pole cells (doc/design_notes.rst, Model agreement), so the row stays pending.
     - locked ``model_agreement`` (three corners, three samples), and ``make montecarlo``, which reports the agreement of each sample

Supply at the output
--------------------

A supply check on out itself, run after the reviewer, added one more case.

.. list-table::
   :header-rows: 1
   :widths: 5 38 10 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R32
     - vdd reached out almost unattenuated. An .ac from vdd to out read -25 dB at 100 Hz and +7 dB near 1 MHz at tt, ff_hot and ss_cold, and 20 mV pk of 1 MHz on vdd moved out by 158 mV pk-pk at 1 mV in (tt), which an ADC sampling out reads as many dB of error. The plan named the fold's capacitors to vss as the cause. The row ``supply_rejection`` looks only at t1, so no row saw it.
     - blocks the product on any real supply
     - The bench found the main path in the slope reference, whose compensation capacitor went to vss while its pass devices' sources sit on vdd, and a second one in the fold, whose follower's body effect kept isum from following vdd. Both capacitors now go to vdd and both followers sit in their own p-wells. Over seven corners vdd to out then read -20.8 to -23.2 dB worst, and 20 mV of 1 MHz ripple at 1 mV in moved the reading by 0.38 to 0.44 dB. With the tail mirror of one long unit (R42) the clean-clone run of c99496a reads -22.8 to -24.8 dB and 0.30 to 0.38 dB. The same bench on the former circuit read +6.7 to +7.5 dB and 13.0 to 14.6 dB at tt, ss_cold and ff_hot (``supply_out``, one run a corner with the drawn stage extracted). Both rows still miss (-40 dB, 0.1 dB). The detectors' tails change their current with the taps' common mode below 100 kHz, and the summing node's capacitance to vss is charged through the fold above it (doc/design_notes.rst, Supply at the output), so the rows stay pending.
     - own rows ``output_supply_rejection`` and ``supply_ripple_reading`` at seven corners, with the reported ``output_supply_rejection_dc`` and ``output_supply_rejection_signal``

Review of the sample model and the Monte Carlo record
-----------------------------------------------------

The work on the model in the sample, matching as drawn and the Monte Carlo record was read as netlists, benches and records, CI was run on a clean clone with an empty HOME, and the law was drawn again at the hot corners with a seed that neither CI nor the record uses. A reader of the plan's new budgets then added R38 to R42. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 38 10 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R33
     - The record's 16 samples of one seed read 0.37 to 0.70 dB at ff_hot, but CI's samples read up to 0.99 dB and eight samples of another seed 0.48 to 1.02 dB at ff_hot and 0.60 to 1.06 dB at ff_hot_lv_res_high, so about one part in eight misses 1 dB at 85 C and one seed does not show it.
     - blocks a row on a population
     - Margin is judged on pooled draws: two seeds of 16 samples at ff_hot_lv_res_high and one at ff_hot and ss_hot_res_high, worst at most 0.80 dB, with CI's own samples inside. The record on pooled seeds of 14af6e2 reads 0.26 to 0.76 dB over 64 samples, every one within 0.80 dB, with sigma 0.12, 0.13 and 0.11 dB at ff_hot_lv_res_high, ff_hot and ss_hot_res_high. The floor budget and the sigma at ff_hot stay pending.
     - ``make montecarlo`` (``MC_RECORD``, doc/records.rst), rows ``conformance`` and ``conformance_crossings``
   * - R34
     - The law's error is mostly its own shape: a ripple of about 1 dB peak to peak with one stage's period and a foot that climbs to +0.9 dB at 100 uV, 0.52 dB at tt with no mismatch.
     - costs the margin of a locked row
     - The law bench reports the ripple as the conformance from 300 uV to 30 mV against that range's own line (``conf_narrow_db``) and the top of the foot (``foot_dbv``). ``make law-shape`` splits the ripple: the rectifier's own law, which goes from square law to saturation within about 19 dB against 14.3 dB a stage, sets about 0.3 dB of it, and no candidate of k, tail, unit area or cell pole moves it by more than 0.04 dB. The foot was traced to the next pair's gate capacitance, which falls away as that pair switches. The cell pair is now l=0.5 with a linear gate load on each tap, and t5 carries a copy of the pair, so every tap sees the same falling share. Without mismatch on the drawn stage the law reads 0.371, 0.458 and 0.487 dB at tt, ff_hot and ff_hot_lv_res_high (from 0.534, 0.649 and 0.737 dB), the ripple 0.29 to 0.31 dB and the foot 2.0 to 2.3 dB lower. The row at tt and the ripple stay pending (doc/design_notes.rst, The drawn stage with linear tap loads).
     - rows ``shape_conformance``, ``shape_conformance_hot``, ``shape_ripple`` and ``shape_foot``, stretch row ``conformance_narrow``, reported row ``law_foot``, ``make law-shape``
   * - R35
     - The spread follows the no-signal reading from offsets and each detector's step, and the detector tails were seven w=1 l=2 units (14 um2) each.
     - costs margin
     - The whole tail mirror is one w=2 l=8 unit (R42). V_REF as twelve tail units see it spreads 0.920 to 0.972 V over eight samples at tt (sigma 20 mV) against 0.910 to 0.994 V (34 mV). The step's own budget (R41) and t5's residual are not built yet.
     - row ``slope_reference_mismatch``, tests/test_netlists.py
   * - R36
     - The servo's own bench reads a stage gain of 5.069 to 5.501 at ff_hot over the record's 16 samples (sigma 2.4 %), five above the ``cell_gain`` row's 5.356, whose samples are drawn at tt only. The record at ff_hot_lv_res_high reads 5.14 to 5.47, again five above.
     - blocks an own row on a population
     - The servo's spread was named part by part (the replica pair 1.52 %, its loads 0.73 %, the OTA 0.72 %, the tails 0.27 %, the I_x copies 0.19 %, the cells' loads 0.12 % and the string 0.13 % at tt) and narrowed: the pair's gates sit at the output common mode, I_x is a detector-tail unit so the 22 mV reference holds over the resistor corners, the replica loads and the OTA pair have four times their area, and the replica is written finger for finger as drawn (doc/design_notes.rst, Servo gain spread and centring). The gain's samples are drawn at the hot corners too.
     - rows ``cell_gain``, ``cell_gain_hot`` (8 samples at ff_hot and ff_hot_lv_res_high) and ``cell_gain_spread`` (sigma over mean at most 1.5 % at tt, ff_hot and ff_hot_lv_res_high), ``make montecarlo`` (``servo`` with samples)
   * - R37
     - CI on a clean clone with an empty HOME took 76.3 minutes and 537 CPU-minutes against the 450 CPU-minute budget.
     - costs landing margin
     - Runs are made cheaper before rows are added. The README gives the bench times and the CPU time of the last clean-clone run: 28.3 minutes, 212 CPU-minutes and 209.8 run-minutes alone for the run of cb86214, with the shape rows, the servo's rows at the hot corners, the model's tone deck and the rest bench's 200 operating points added. A second run, of c16a559, read 198.7 run-minutes with identical figures, so the 200 of R30 holds by less than the measure moves between runs (signoff/pending).
     - the README's table of bench times
   * - R38
     - A cell pole nearer the carrier widens the noise band referred to the carrier gain, 0.43 fp (1 + (f0/fp)^2)^5, which is least at fp = 3 f0, so it cannot narrow the band.
     - would break the noise bandwidth row
     - The cell's pole stays at or above 3 f0 at the slowest corner. The trade table's candidates all raise the pole (short pair 42.6 to 49.7 MHz) and keep the noise bandwidth at 24.5 to 26 MHz.
     - row ``noise_bandwidth`` at seven corners, the trade table in doc/design_notes.rst
   * - R39
     - A servo sigma of 1 % is not open within 3.6 mW by the named levers, since the replica is a whole cell.
     - budget not physically open
     - Budget of 1.5 % sigma, centred within 1 %, its spread named part by part first. Built within 3.6 mW by matching the replica's loads and the OTA, not by a larger replica (R36). CI's eight samples a corner read 1.20 to 1.27 %, but the record on pooled seeds reads 1.6 to 1.8 % with the half-area replica pair of the short cell pair, so the budget stays open (signoff/pending).
     - rows ``cell_gain_hot`` and ``cell_gain_spread``, ``servo`` at seven corners without mismatch, ``make montecarlo``
   * - R40
     - Shape rows at tt alone, an error at 100 uV that carries the ripple's phase, and a peak-to-peak ripple against the whole-range line all miss the failure.
     - a gate that cannot see the failure
     - The ripple is read against the narrow range's own line and the foot as the top of the run of levels from 100 uV up that sit 0.25 dB over that line, with known-answer tests. The rows at tt, ff_hot and ff_hot_lv_res_high came with the stage of linear tap loads, which meets the hot corners' conformance.
     - tests/test_measure.py (the foot), rows ``shape_conformance``, ``shape_conformance_hot``, ``shape_ripple`` and ``shape_foot``
   * - R41
     - Larger tails alone cannot bring a detector's step to 0.8 % sigma, because the pairs' idle split from 3 um2 units sets about 2 %.
     - budget not physically open
     - Step budget of 1.2 % sigma from tail current and idle split reported apart. With the tails of 16 um2 units and the pair units of w=6 l=0.5 a detector's own step reads 1.43 to 1.65 % sigma at tt and ff_hot_lv_res_high, of which the tails give 0.21 %. Pair units of w=12 l=1 read 0.75 to 0.99 %, but their gate capacitance falls away with the tap's swing and raised the law's error at ff_hot_lv_res_high from 0.32 to 0.52 dB on the cell with linear tap loads, so the budget stays open (doc/design_notes.rst, Step spread from the idle split).
     - ``make step-budget`` (sweeps/fwr_parts.sp, measure/step_budget.py), listed in signoff/pending
   * - R42
     - The tails, the nref diodes and the reference bench's units were to change in different work, so the mirror would have run across unlike units in between.
     - order forces work twice
     - Every device of the tail mirror (the tails, the six nref diodes and the bench copies) is one w=2 l=8 unit of 16 um2, with ``mult`` where a device has copies, changed at once with the drawn stage.
     - tests/test_netlists.py, which fails on a mirror device of another size, row ``slope_reference_mismatch``, ``signoff/stage.toml``
   * - R43
     - Out at rest spread 18 mV sigma at ss_cold under mismatch, 7 of 200 samples under 0.2 V; three samples at ss_cold_res_low missed it.
     - costs margin
     - Bank and lift mirror units lengthened: 12.8 mV sigma.
     - row ``out_rest_mismatch``
