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

