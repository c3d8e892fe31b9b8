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
     - Half-scale at 80 to 85 mV rms, law ripple held to 0.4 dB by the detector's transition width.
     - ``fwr_law`` (half_mv), row ``error_at_100u`` with 3 samples
   * - R12
     - Six rectifiers idle at four full-scale steps, so the summing node spans 0.32 to 0.80 V, which clips either follower.
     - blocks rows
     - R_F to vss after a level-shifted fold, the idle current trimmed by a zero-input replica rectifier.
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
     - The model bench adds the model's noise-induced rise to each sampled transistor law and reports the worst conformance.
     - the model is not built yet (``signoff/pending``)
   * - S4
     - The output is the filter node less the follower's V_GS. At ss transistors with low resistors the output can fall to 0.09 V, and no bench reported its distance from the rails.
     - blocks rows
     - The no-signal level is set from a replica of the follower's V_GS.
     - rows ``out_low`` and ``out_top`` at every corner; run once at the crossings outside CI (0.226 V at ss with low resistors)
