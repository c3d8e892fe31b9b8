Design notes
============

Each entry is a failure met while the blocks were designed, with its cause and its fix. Figures are from schematic simulations at the named corner.

Limiting cell and gain servo
----------------------------

Servo ringing at a few MHz
   The level-shifted PMOS loads of the servo OTA form local loops whose second pole sits at the NMOS follower. With large PMOS gates and 1 uA followers they rang, which showed as ``nbl`` sagging 60 mV and V_L falling to 0.27 to 0.34 V under limiting, while the servo's own AC loop gain looked clean. The PMOS loads were made w=2 l=10, the followers run at 2 uA, and 0.5 pF sits on each load node. A no-signal transient is now flat.

Ripple on the tail gate
   Limited cells kick their tail nodes at 21.4 MHz, and the tail overlap capacitance carried that into ``nbl``. The replica and the servo's diode now sit on an internal node, and the cells take an RC-filtered copy (about 47 kohm and 9.8 pF).

Replica current moving over corners
   The I_x sinks were w=5.2 l=4 copies of an l=2 unit, so I_x ran from 2.9 to 5.2 uA and the replica input reached 33 mV at ss_cold, which put the gain 4.8 % high. The sinks are now w=1 l=2 units, the same as the IBIAS master.

Static error of the servo OTA
   A weak bleed device left the OTA output 0.2 V from its balance point, worth 0.4 mV of input error and 0.5 % of gain. The bleed device is w=5 l=2, and the residual error is 0.06 mV or less.

Servo phase margin after the ringing fix
   Margin fell to 36 degrees. The integrating capacitor was raised to 9.8 pF and the OTA tail halved to 1 uA, which gives 80 degrees at tt and 71 at ss_cold.

Replica offset against its area
   A full-size replica of the first cell (181 um wide pairs at 175 uA) gave a cell gain sigma of about 2 %. The cell of gain 5.0 has 360 um wide pairs, and the replica keeps them at a full cell current, which holds the eight tt samples at 4.98 to 5.08.

Gain of 5.0 with a half-size replica
   A replica of half the width and tail current with two loads in series a side has the cells' gain and output resistance, and saves 0.23 mW. Its eight tt samples read 4.91 to 5.18 against 4.85 to 5.15, because 180 um2 a device gives an offset near 2 % of the 17 mV replica input. A replica of the cells' width at l=2 and half the current matched the area, but its higher output resistance put the gain at 4.96 at tt and 4.84 at ss_cold_res_low. The replica is a full cell.

Servo bench biased from the detector tails' gate
   The ``servo`` bench rebuilds the servo from its parts to break its loop, and it gave the replica, the OTA and the servo's tail the gate of the detector tails (``nbd``) where the bias block gives them the IBIAS master's gate. Both were w=1 l=2 units near 1 uA, so the two gates sat within a few millivolts. Once the tail mirror became a w=2 l=8 unit, ``nbd`` rose by about 30 mV, the rebuilt OTA ran at about three times its current, and the bench read 52.8 to 65.2 degrees over the seven corners in a clean-clone run, four of them under 60. The rebuilt parts now take the IBIAS master's gate as in the bias block, and the bench reads 72.9 to 86.9 degrees.

Cell headroom at a gain of 5.0
   The pair stays at gm/Id of about 17.6 at ff_hot, so V_L rises to 0.57 V there. The least V_DS - V_dsat of the limited cells is 0.088 V at ff_hot_lv_res_high. Deeper weak inversion would need a pair so wide that its capacitance pulls the cell pole under 30 MHz.

Law error at the bottom with mismatch
   At a cell gain of 5.0 the drawn chain read its largest law error at 100 uV, where the line meets the pedestal: 0.71 dB at tt and 0.88 dB at ff_hot_lv_res_high without mismatch, and 0.93 to 1.14 dB over three samples at ff_hot and ff_hot_lv_res_high, because the samples' offsets raise the reading near the bottom. The servo ratio is now 26 : 5 units with I_x of 1 uA (14 mV of replica input), which gives a cell gain of 5.2 and moves the bottom of the law down by about 1.7 dB. The range row of the correction pair grew to 103 uA with it, so its tail is 62 units. The extra cell current was paid for by running vcm and the servo's tail diode at half their current.

Servo gain spread and centring
   A Monte Carlo record read the servo-biased cell at 5.07 to 5.50 at ff_hot (sigma 2.4 %), with the nominal gain 0.7 to 1.8 % above 5.2 over the seven corners. The gain's sensitivity to a small offset in series with each device, times that device's mismatch sigma from the kit, named the parts at tt: the replica pair 1.52 %, the replica loads 0.73 %, the OTA 0.72 % (its pair, PMOS loads and NMOS mirror in about equal shares), the replica and cell tails 0.27 %, the I_x copies 0.19 %, the cell's loads 0.12 % and the resistor string 0.13 %, which gives 1.84 % against 2.05 % over 32 samples. Before, only the replica pair and the OTA had been counted, and the loads made up most of the rest.

   The nominal excess had three causes. The pair's gates sat 45 mV below the output common mode, because the OTA held the bottom of r_b at on, so the replica's tail saw less V_DS than the cells' tails and the servo gave the cells more current (0.3 to 0.5 % for each 14.6 mV of reference). The servo holds the replica's chord gain, so the cells' small-signal gain sits above it by the pair's compression, 0.36 to 1.16 % at 14.6 mV, largest at ss_cold. I_x was a copy of IBIAS, so the reference difference followed the resistor corner and the compression grew with its square at high resistance.

   The string now runs from op through r_b to the compared node, and the pair taps it 14 units down, at the output common mode. I_x is one detector-tail unit (v_ref over a poly unit), so the 22 mV difference holds over the resistor corners. r_a is 7 units, and r_b is 35.75 units, 1.8 % under 5.2 r_a, which folds the mean compression into the ratio. Each replica load is two parallel strings of four cell segments, so it has the cells' heads at four times the area. The OTA pair is w=80 l=10. Four times the area of the OTA's PMOS loads (two l=20 devices in series, since l=20 is the longest bin) made the level-shifted load ring with 37 % overshoot, so the loads stayed at w=4 l=20. The larger reference raised the loop gain, and the integrating capacitor went to 25 pF for 70 degrees at ss_cold.

   The drawn stage's pair is 16 fingers of w=22.5 a side and its tail six of w=10, and the binned model gives those fingers another threshold than one w=360 device. A replica of single wide devices held the drawn cells 0.03 to 1.5 % under 5.2, and the replica is now written finger for finger as drawn, so it must change with the drawn cell. With the drawn stage, the ``servo`` bench reads 5.168 to 5.228 without mismatch over the seven corners, and 0.52 to 1.00 % sigma over eight samples at tt, ff_hot and ff_hot_lv_res_high with two seeds each (5.055 to 5.274 over 16 samples at ff_hot, 1.05 % over 32 at tt). The phase margin is 70.5 to 84.3 degrees, start-up holds 5.165 to 5.223, and power at tt is 3.36 mW.

Servo gain under mismatch with the short pair
   With the replica pair at l=0.5 its area is half that of the l=1 pair, and the gain spread 1.28 to 1.34 % sigma over CI's eight samples at tt, ff_hot and ff_hot_lv_res_high. The samples' mean sat 0.8 % under the nominal gain, and at ff_hot it was 5.130 (-1.35 %), with one sample at 5.022 under the row's 5.044. r_b is now 36 units (1.1 % under 5.2 r_a), which puts the mean at -0.08, -0.59 and -0.55 % at tt, ff_hot and ff_hot_lv_res_high, the least sample at 5.057 and the largest at 5.298 (``servo`` with CI's samples). Without mismatch the seven corners then read 5.212 to 5.273. The 0.7 % of gain also lowered the law's error without mismatch at ff_hot and ff_hot_lv_res_high from 0.458 and 0.487 dB to 0.419 and 0.449 dB, and moved tt from 0.371 to 0.375 dB. A replica of the l=1 pair's area at l=0.5 would take twice the current, about 0.46 mW past the power row.

Servo start-up with the short pair
   With the replica pair at l=0.5 the ``startup`` bench read a stage gain of 9.44 after the 100 us supply ramp at ss_cold, with the cell tails at 418 uA, while the 1 us ramp settled at 5.23. The replica's gates reach op through 14 and 21 units of string, so as the tails come up at their cap a moving op puts a difference on the two gates, which the pair's gain returns to op. The replica then flipped between its two limited states, the OTA integrated either way, and the loop had not settled by 195 us. A lower tail cap, a smaller integrating capacitor or a faster OTA each settled it just before the reading, still with 90 to 360 reversals of op - on. A 7.2 pF capacitor (60 x 60 um) between the gates holds their difference, and the same start-up reverses three times and settles by 112 us. Over the seven corners both ramps then give 5.173 to 5.231 and the servo keeps 69.5 to 83.3 degrees (``startup``, ``servo``, one run a corner with the drawn stage extracted).

Rectifier and output filter
---------------------------

Half-scale twice too small
   The first law script read the half-differential sweep as the differential input. The 10.7 MHz transient mean exposed it, and the script now reads the differential column.

Half-scale of 80 to 85 mV out of reach at k = 4
   The slope factor of nfet_01v8 is about 1.5, so even in deep weak inversion a k = 4 pair reaches half-scale near 96 mV rms. The rectifier gives 108 mV at tt, 95 mV at ss_cold and 121 mV at ff_hot. Lengths under 0.5 um made it worse, because drain-induced barrier lowering between the big devices (drains at vdd) and the small ones (drains on isum) moved the idle split. The cost is error at the bottom of the law, which stays open.

Rectifier input capacitance
   The rectifier loads each cell output with 56 fF a side, not the 20 fF the cell's pole was first sized with.

Summing node level
   isum sits one fold PMOS V_SG below vdd plus the fold follower's V_GS, not near 1.1 V. A rectifier bench that held iout at 1.1 V put the ff_hot small devices falsely into triode. Since the fold follower sits in its own p-well (see Supply at the output), isum is 1.41 V at tt, 1.17 V at ss_cold, 1.15 V at ss_cold_res_low and 1.65 V at ff_hot (``out_filter_dc``), and the block benches hold it at vdd - 0.47 V, the lowest level the fold gives. Before, the follower's body effect put it about 0.14 V higher and the benches held vdd - 0.42 V.

Low slope
   The first fold gave about 66 mV a detector, lost to the output resistance of the PMOS sources. Longer PMOS devices and R_F of about 37 kohm bring it to 74 mV at tt.

Slow filter
   R2 loads C_F, so the first capacitors gave 0.96 us of settling. Both capacitors were made about 1.6 times smaller.

Step spread from the idle split
   A detector's step is its limited current less its rest current, and the rest is the small unit's share of each tail. The threshold mismatch between a pair's small unit and its four big units moves that share by about 0.8 times the mismatch over n U_T, and the step moves by about 0.6 of the rest current's relative change, so with 3 um2 units the pairs set most of a detector's own spread. ``make step-budget`` runs a lone detector (``sweeps/fwr_parts.sp``) beside copies of it whose pairs, tails or both draw no mismatch, all biased from one copy of ``nbd``. Each copy is read against the one that draws none, so the shared slope reference and its bench copies (1.8 % sigma, which the row ``slope_reference_mismatch`` reports) drop out of a detector's own figures. Each column is a draw of its own and agrees with the others within the sampling error of 64 samples (about 9 %).

   With its units of w=6 l=0.5 a detector's own step spreads by 1.63 % sigma at tt and 1.43 % at ff_hot_lv_res_high over 64 samples, and the pairs set nearly all of it. Units of w=12 l=1, at the same w/l and four times the area, bring it to 0.83 and 0.75 %. Less drain-induced barrier lowering at l=1 lifts the idle split from 0.185 to 0.189 (0.2 ideally), which raises the rest current 2 % and lowers the step 1 %. They were not taken, because their gate capacitance falls away with the tap's swing as the next pair's does (below), and on the cell with the linear tap loads (see The law's shape) the law without mismatch on the schematic read 0.367 dB at tt and 0.519 dB at ff_hot_lv_res_high against 0.369 and 0.320 dB with today's units. The step's budget stays open.

   The figures below come from ``make step-budget`` (seed 31, 64 samples unless noted) and from single runs without mismatch. The rectifier is never drawn in ``fwr_law``, ``out_filter_dc`` and ``fwr_parts``, so those figures are from its schematic. ``lim_cell_ac`` and the law ran with the drawn stage extracted unless the schematic is named.

   .. list-table::
      :header-rows: 1

      * - figure (tt / ff_hot_lv_res_high)
        - w=6 l=0.5
        - w=12 l=1
      * - own step sigma, mean of both ends, 16 samples
        - 1.89 / 1.67 %
        - 0.99 / 0.89 %
      * - own step sigma, mean of both ends
        - 1.63 / 1.43 %
        - 0.83 / 0.75 %
      * - own step sigma at the positive end, as ``out_filter_dc`` takes it
        - 1.65 / 1.47 %
        - 0.90 / 0.82 %
      * - pairs' part, mean of both ends
        - 1.97 / 1.72 %
        - 0.95 / 0.83 %
      * - tails' part, mean of both ends and positive end
        - 0.21 %, 0.46 %
        - 0.21 %, 0.46 %
      * - own rest current sigma
        - 2.61 / 2.29 %
        - 1.20 / 1.06 %
      * - idle split of pairs a and b, sigma
        - 4.24, 4.59 / 3.73, 4.05 %
        - 1.97, 2.15 / 1.74, 1.89 %
      * - rest current, full-scale step (``fwr_law``)
        - 2.80 / 2.32 uA, 4.73 / 3.91 uA
        - 2.85 / 2.37 uA, 4.68 / 3.87 uA
      * - half-scale, input capacitance a side (``fwr_law``)
        - 108.1 / 120.9 mV, 55.9 / 54.6 fF
        - 104.5 / 117.4 mV, 207.6 / 202.6 fF
      * - input capacitance a side at 0.3 V differential, tt
        - 23.8 fF
        - 89.5 fF
      * - DC law from 10 to 90 % of its step (``fwr_law``)
        - 13.5 / 13.6 dB
        - 13.6 / 13.6 dB
      * - least V_DS - V_dsat (``fwr_law``), seven corners
        - 0.256 V
        - 0.231 V
      * - detector step at out (``out_filter_dc``), seven corners
        - 74.4 to 79.8 mV
        - 73.9 to 79.3 mV
      * - cell pole, gain at the carrier (``lim_cell_ac``), tt
        - 30.1 MHz, 13.69 dB
        - 28.5 MHz, 13.64 dB
      * - ripple and conformance of the estimate (``make law-shape``), tt
        - 0.296 dB, 0.480 dB
        - 0.285 dB, 0.476 dB
      * - law at tt: conformance, ripple, slope
        - 0.533 dB, 0.374 dB, 5.55 mV/dB
        - 0.591 dB, 0.341 dB, 5.73 mV/dB
      * - law at tt on the schematic: conformance, ripple, slope
        - 0.452 dB, 0.361 dB, 5.48 mV/dB
        - 0.490 dB, 0.370 dB, 5.65 mV/dB
      * - law at ff_hot_lv_res_high and ff_hot: conformance, slope
        - 0.734 / 0.649 dB, 5.34 / 5.63 mV/dB
        - 0.821 / 0.744 dB, 5.59 / 5.81 mV/dB
      * - law at ff_hot_lv_res_high, samples 1 and 2 as CI draws them
        - 0.876, 0.378 dB
        - 0.715, 0.526 dB

   The larger gates add about 150 fF to each tap, which lowers the cell's pole by 5 % and the gain to t5 at the carrier by 0.25 dB (the ``model`` bench's cell gains at tt). Like the next pair's gate, that capacitance falls away as the tap swings: at 0.3 V of differential input it is 89.5 fF a side, against 207.6 fF at rest. The limited taps then likely keep growing for longer, as described under The foot, and the law's slope rises 3 to 4.5 % on the transistors, against 0.3 % in the ``model`` bench, whose detectors follow their DC law. This was not traced further. The ripple moves by less than 0.04 dB, but the error at 100 uV rises by 0.06 dB at tt and by 0.09 to 0.10 dB at the hot corners without mismatch, because the steeper line runs further under the foot (0.12 dB at tt on the schematic). With CI's two samples at ff_hot_lv_res_high the worse one falls from 0.876 to 0.715 dB and the better one rises from 0.378 to 0.526 dB. Two samples are not a population, and the conformance spread has not been drawn with this rectifier.

   Units of w=10.2 l=0.85 (2.9 times the area) were also run. They read an own step of 0.97 / 0.86 % sigma over 64 samples and 1.14 / 1.02 % over the first 16 (tt / ff_hot_lv_res_high), 152 fF a side at rest and 65 fF at 0.3 V, and a law without mismatch of 0.568 / 0.790 dB at 5.65 / 5.48 mV/dB. They meet the budget with little margin over 16 samples, at about 60 % of the cost to the law.

   With these units the stage grew from 95.4 x 145.6 um to 95.4 x 151.6 um (14524 um^2) and passed DRC and LVS. Its wiring capacitance and the noise row of the stage were not rerun.

Follower gate-source voltage
   A follower of w/l = 15 at 20 uA needed 0.75 V at ss_cold. It is now w/l = 40 at 12 uA (0.64 V), and a diode replica of it lifts the filter node by its own V_GS.

Rest level spread at the filter node
   At rest the filter node vf takes the fold's half of the pedestal plus the feed of the PMOS bank (30.6 uA at ss_cold) less the lift mirror's sink (17.5 uA), through R_F of about 38 kohm. The feed and the sink largely cancel, so their mismatch sets the spread of out at no signal, and it grows with R_F. With bank units of w=30 l=2 and lift units of w=10 l=1, 200 samples of the ``rest`` bench at ss_cold on CI's seeds (stage extracted) read out at 0.240 V mean with 18.4 mV sigma, and 7 samples at 0.184 to 0.199 V. The row ``out_low_mismatch`` drew three samples at ss_cold_res_low only, whose lower R_F spreads out less, so no row saw the tail. Runs of the same 200 samples with one part at a time drawn without mismatch (multiplier 1e9) split the spread at ss_cold into the bank, 13.4 mV, the lift mirror, 11.2 mV, the fold, 5.7 mV, and the rest of the chain, 6.1 mV.

   Three other sizes were run with ``signoff sim`` (stage extracted), on the same 200 samples at ss_cold and at the seven corners without mismatch. A bank of w=90 l=6 with lift units of w=30 l=3 and R_T of 4 1/6 units read 9.4 mV sigma, but the lift's larger gates slow vt, so the mirror no longer cancels the feed's coupling from vdd near 1 MHz, and the worst supply rejection to out went from -22.86 to -21.78 dB (lift units alone -21.32 dB). Lift units of w=20 l=2 lowered the detector step by 1.5 % and raised the conformance without mismatch at ff_hot_lv_res_high from 0.449 to 0.488 dB. A bank of w=90 l=6 with lift units of w=10 l=2 and R_T of 4.4 units read 10.9 mV sigma and left the supply rows as they were, but the long bank's output conductance bent the law, which read 0.473 dB at ff_hot_lv_res_high (0.495 dB with the bank alone; 0.462 dB with l=5 and 0.433 dB with l=3, which read 13.6 mV sigma).

   The bank's units are now w=60 l=4, twice the area at the same w/l, so the feed keeps its v_dsat, and the lift mirror's units w=10 l=2. vt then reads 17 to 47 mV over the follower's V_GS and lifts vf by 8/9 of that, so out at rest sits about 12 mV higher: 0.251 V at ss_cold and 0.249 V at ss_cold_res_low without mismatch in the clean-clone run of cb86214, against 0.239 V in that of 14af6e2. On CI's seeds (``--samples 200``) the 200 samples at ss_cold read 0.252 V mean, 12.4 mV sigma and 0.217 V least. With seed 31 (``signoff sim signoff/rssi.toml rest --corner ss_cold,ss_cold_res_low --samples 200 --seed 31``, stage extracted), 200 samples a corner read 0.251 V mean, 12.8 mV sigma at ss_cold and 0.249 V, 11.0 mV at ss_cold_res_low, 0.217 V least, where the former circuit read 0.239 V, 17.7 mV and 0.238 V, 14.0 mV, with 5 of the 400 samples under 0.2 V. Between the clean-clone runs of 14af6e2 and cb86214 the worst supply rejection to out moved from -22.86 to -22.67 dB, the supply ripple's reading error from 0.386 to 0.387 dB, and the conformance at tt stayed at 0.375 dB, while the law at ff_hot_lv_res_high improved from 0.449 to 0.446 dB. The higher rest level takes 22 mV from the least vdd - out (0.853 V) and 15 mV from the fold's headroom with every detector saturated (0.115 V), both within their rows.

Offset loop
-----------

Starved PMOS mirror at ss_cold
   A w=8 l=16 PMOS needs 1.25 V of V_SG at 0.25 uA, and a 0.3 V source-resistor drop pulled its gate to 0 V. The mirror devices are w=64 l=4 (1.11 V) with 0.16 V across each source resistor.

Mirror near triode at ff_hot
   A follower with its body at vss has a V_GS that hardly moves over corners, while the PMOS V_SG moves 0.3 V. The follower's body is tied to its source, but the mirror keeps only 0.12 V of V_SD at ff_hot, which limits the OTA's linear range there to 490 mV against V_L = 535 mV.

Gm split of the plan
   An OTA of 1 uS on 20 pF needs a correction transconductance of about 46 uS, and so a swing of 0.55 V on the integrator, while the OTA output stays saturated only over about 0.15 V at 1.62 V. The OTA runs at 0.39 uS and the correction pair at 87 uS.

Resistor multiplier ignored
   An instance of res_high_po with m=2 simulated with the resistance of m=1. Parallel resistors are drawn as separate instances or as one wider resistor.

Correction range at ss_cold
   The first correction pair's 28 uA tail gave a differential span of 51.7 uA at ss_cold, and was raised to 30 units. At a cell gain of 5.0 the span must reach 99 uA (15 mV at the input with a gain of 5.15 and the 1.56 kohm R_L of ss_cold_res_low). A 52 uA tail with 6 kohm of degeneration gave 82 uA at ss_cold, where the reference sits at 1.05 V and the tail fell into triode. The pair is now w=48 with 4 kohm a side and 58 units of tail, which gives 102 uA at ss_cold.

Notch in the chain's response at 1.9 MHz
   The whole chain's gain dipped from 1760 to 460 near 1.9 MHz, and the broken offset loop showed a second peak of loop gain there. Two local loops of level-shifted mirrors rang: the OTA's own (a 1 uA follower driving about 4 pF of PMOS gates, against a mirror node of 0.1 pF) and the one that makes the correction pair's reference. The OTA's follower now runs at 4 uA with 0.13 pF on the mirror node, and 1 pF holds the reference still. The chain's response is flat from 0.4 to 4 MHz, and the loop keeps 69 degrees of margin at tt.

Offset loop reference off the OTA's balance point
   After the OTA's follower was raised to 4 uA, its V_GS grew and the mirror's diode device fell into triode, while the correction pair's reference still copied the old level. The loop then held the integrator 0.2 V away from the OTA's balance, and the OTA's low DC gain turned that into a standing offset on t5 of -36 mV at tt and -0.26 V at ff_hot, where the integrator also ran into its top. The no-signal reading at ff_hot rose above the 100 uV reading and the step bench never settled. The follower was widened to w=4 so that it runs at its old current density, and the reference's follower got the same size and current. t5 now rests within 0.3 mV of zero at all three corners, and the mirror keeps 0.13 V of V_SD at ff_hot.

Cell gain under mismatch
   Eight samples of a servo-biased cell spread 4.40 to 4.71 (sigma 2.1 %) against 4.365 to 4.635. A replica of four times the area (w=362 l=2) left the spread unchanged and moved the nominal gain 1.4 % low, because the longer replica has more output resistance than the cells. A debug bench then showed the servo OTA's input offset (sigma 1.36 mV against 88 mV of comparison) as the main term, most of it from the 2 um^2 followers and the PMOS loads. The followers are now w=8 l=4, the PMOS loads and output mirror w=4 l=20, and the OTA pair w=40 l=5, which brings the OTA offset to sigma 0.85 mV. The larger PMOS gates cost 9 degrees of servo margin at ss_cold, so the integrating capacitor went from 9.8 to 14 pF (72.6 degrees). With the replica back at the cells' l=1, the eight tt samples read 4.426 to 4.633.

Input noise over the chain's bandwidth
   At a cell gain of 4.5 the whole chain's input noise, source included and referred to the 10.7 MHz gain, was 46 uV rms at tt and 51 uV at ff_hot. Nearly half came from the first pair's thermal noise. With the gain held by the servo the first pair's gm is A/R_L, so its noise and the loads' follow R_L and the temperature, whatever the current density, and the corner with high resistors at 85 C is the worst. Three attempts were recorded against the 42 uV budget, all on the chain with the drawn stage except the first.

   1. Cells at about 260 uA with R_L of about 1.89 kohm, 360 um pairs, a filtered correction reference and 3 Mohm input bias resistors: 39.3 uV at tt, 42.7 uV at ff_hot and 46.4 uV at ff_hot_lv_res_high, at 3.30 mW.
   2. R_L 9 % lower with pairs 10 % wider: 38.5, 41.8 and 45.2 uV, at 3.56 mW. Not kept, because the power leaves nothing of the 3.6 mW row.
   3. Cell gain of 5.2 at the first R_L (kept for the law, see below): 38.9, 42.1 and 46.1 uV, at 3.38 mW.

   The source and the bias resistors give about a quarter of the noise power, and nearly all of the rest follows R_L. Reaching 42 uV at ff_hot_lv_res_high needs about 30 % less of that part, so about 40 % more cell current, which is about 1 mW more than the 3.6 mW row allows. The row stays open in ``signoff/pending`` with its best figure. The skewed corner ss_hot_res_high (ss, 1.62 V, 85 C, high resistors) misses the same way, 46.1 uV in one ``input_noise`` run there, because it shares R_L and the temperature with ff_hot_lv_res_high. The no-signal reading with this noise (``floor_noise``) stays under its 50 uV row, 46.7 uV at ss_hot_res_high in one run.

Filter capacitor wired as a diode
   The gate capacitor of the reference filter was first written with its drain on the filtered node and its gate on vss, so it acted as a junction and the 4 Mohm filter resistor gave 2.4 % of the chain's noise. The gate is on the filtered node.

High-pass corner over the resistor and capacitor corners
   The loop gain goes as the OTA's Gm (set by its 0.35 um source resistors) over the integrating capacitor. With a MIM integrator both move together over the corners, so at a cell gain of 5.0 the corner spread from 0.22 MHz (ff_hot_lv_res_high) to 0.47 MHz (ss_cold_res_low). The integrator is now an nfet gate in inversion (about 2 % over corners and voltage), and the correction pair's degeneration is 1.41 um wide so that it tracks R_L over temperature. The phase margin then fell to 59.5 degrees at ff_hot, so a 35 fF capacitor across each OTA source resistor adds a zero near 1 MHz. The corner now spans 0.26 to 0.43 MHz with 74 to 83 degrees.

Supply ripple through the correction reference
   The correction pair compared the integrator, which sits on its capacitor to vss, with a reference built down from vdd. Supply ripple entered t1 as a difference, -39.6 dB at 1 MHz referred to the input at tt. The reference now reaches the pair through 4 Mohm and a gate capacitor to vss (about 2 kHz), so both gates see vss. The worst over 0.1 to 10 MHz is -69.4 dB or lower at the five corners.

Slow return after a lasting overload at ff_hot
   After 20 us of 1 V rms and a step down to 100 uV, the reading at ff_hot took 3.39 us to come within 1 dB, against 0.80 to 0.91 us at tt, ss_cold and ff_hot_lv_res_high (sample 0, ``sweeps/overload.sp``). The loop ends the overload with its integrator at 1.711 V and an offset of -5 mV stored at t1, which keeps t5 limited and out about 24 dB high until the integrator has walked 18 mV back, near 3 us later. The settled reading is within 0.01 dB of the law's. No row of the specification covers an 80 dB step after an overload, and no change was made.

Drawn first stage
-----------------

Dummy transistors kept by LVS
   The end dummies of each row first had their gates on vss and both diffusions on the source net beside them, and netgen kept them as extra devices. Every terminal of a dummy now sits on the source net that it abuts (tail, sa, sb or vss), so LVS drops it as shorted.

Load segments and contact resistance
   Each load is drawn as two series segments so that the loads interleave as ABBA. Segments 0.6 um shorter than half of the schematic length, chosen to make up for the extra contact, failed LVS, because lengths are compared after series segments are merged. The segments are now exactly half of the schematic length, so each drawn load carries one more contact resistance (68 ohm in the res_high_po_5p73 model), 2.6 % of R_L at l = 45. The replica servo holds the cell gain to the ratio of its own loads, so the replica's loads must be split the same way, or the drawn cells run 2.6 % above the servo's gain.

Simulation time of the drawn stage
   The first drawing had the input pair in 32 fingers a side, each a device of its own in the extraction, so a stage simulated with 114 devices against 15 in the schematic, and a chain run took 2.3 times as long. The pair is now 16 fingers a side (w=22.5), which gives 62 devices a stage and brings a chain run back near its schematic time. Fingers of 22.5 um reach more than 15 um from the tap row below (LU.2), so rows of wide fingers get a tap row above them too.

Fold regulation after the wider PMOS
   The fold's PMOS grew to w=60 for the output's top, and their gate capacitance pulled the follower's pole down toward the fold loop's crossing. A small current step on the summing node overshot by 17 to 20 % at every corner. The capacitor on the summing node is now 2 pF (w=32 l=32), which gives 0.6 to 4.9 %. The offset OTA's mirror overshot by 8.6 % at ss_cold_res_low, and its node capacitor went from w=8 to w=11.

Units drawn over old ones
   Magic's ``load`` reads a saved cell of the same name, and the generator then draws over it, so a resized unit came out merged with the previous one. The unit folder is emptied before every build.

DRC of the first drawing
   Three licons across a 1 um gate left 0.075 um of li beyond them (li.5), so gate contacts now keep 0.1 um inside the gate. With only the outer guard ring, n-diffusion lay more than 15 um from a p-tap (LU.2), so a tap row sits under every transistor row. The via3 that takes a cap's top plate down was too close to the plate (capm.2b, capm.11) and is now 1.8 um below it. Via pads of one net 0.41 um apart broke the metal1 spacing and are joined.

Wiring capacitance of the outputs
   The extracted stage carries 67 to 69 fF of wiring on each output, against the 20 fF that the schematic estimated: 23 to 26 fF to vss, 14 to 18 fF to the tail, 12 fF between the outputs, and the rest to the inputs and the rectifier. The cell's pole and its load caps must be sized with that figure. Each input also couples 10 fF to the drains of its own half of the pair, which the cell's gain multiplies at the input. It lies inside the pair's rows, where every drain contact runs beside two gates, and moving the inputs' spine columns away from the outputs' took it only from 11.8 to 10.3 fF.

Tail rows of the long unit
   The rectifier tails are fourteen w=2 l=8 units, and one row of them would be 140 um wide. They are drawn in two rows of seven, BAABBAA under ABBAABB, so both tails share the centroid of the pair, with a shorted dummy at each row end. The upper row starts with an A unit because the rectifier pair's end dummy above it is on ``sa``, and a ``sb`` column under it would cross that gate's stub. The stage grew from 58.3 x 137.1 um to 95.4 x 145.6 um (13951 um^2) and its wiring from 335 to 388 fF. Its input noise is unchanged at 4.98, 4.39 and 5.30 nV/rtHz at tt, ss_cold and ff_hot.

Contacts closer than their pitch
   Each contact of a row was snapped to the 5 nm grid on its own, so two neighbours could round 5 nm closer than the pitch. Once the stage was 95 um wide, the guard ring's licons and mcons broke licon.2 and mcon.2 that way. Only the first contact of a row is snapped now, and the others follow at the exact pitch.

Slope reference
---------------

The detector tails and the pedestal take a current of V_REF/R_U, where R_U is the resistor unit of R_F (res_high_po_0p69, l=39) and V_REF is the V_GS of a diode-connected nfet_01v8 held near its zero-TC current density. An error amplifier forces V_REF across 15.6 units through a PMOS pass device, and a copy of the pass current feeds the diode that sets ``nbd``. One tail unit then carries V_REF/(46.8 R_U), and a detector's step at out is V_REF R_F/R_U times a fixed ratio, so the resistor corner and its temperature coefficient cancel.

Slope following the resistor corner
   With the tails copied from the constant IBIAS, the slope followed R_F. At ss, -40 C, 1.62 V with low resistors the decade rise was 88 mV (about 4.4 mV/dB) against 96 mV, and the slope spread over the crossings was 1.48:1 against the window's 1.5:1. With the reference, V_REF as seen by twelve tail units stays within 0.948 to 0.954 V over the five corners, and the step of one detector at out within 75.0 to 82.2 mV (``out_filter_dc``).

Headroom of the reference at 1.62 V
   V_REF is 0.95 V, and pfet_01v8 needs about 1.29 V of V_SG at ss_cold, so neither an NMOS follower pass device nor a PMOS-input amplifier fits. The pass device is a PMOS from vdd to the resistor, and its gate (0.34 V at ss, -40 C, low resistors) is driven through an NMOS follower from the output of an NMOS pair with a current-source load, which sits near 1.1 V. The loop starts by itself, because an amplifier output at vss turns the pass device fully on.

Reference mismatch from its bias copies
   The zero-TC point lies in strong inversion, where V_GS moves about 0.19 V for each factor of e in current, so a 5 % error in the diode's feed moves V_REF by 1 %. The w=1 l=2 units that copy IBIAS and that form the tails add several percent each. The diode, its feed and the pass units were made longer and drawn as separate instances, which leaves a sigma of about 4 % over eight samples at tt. The spread is reported by its own row and is not part of the corner window.

Multi-unit devices sharing one draw
   Eighteen MOS instances of ip/ carried ``m=N`` alone. The PDK scales mismatch by 1/sqrt(l w mult), so the N copies of each shared one unit's error, and the samples overstated the error of the IBIAS master, det0's tails, the lift mirrors, the reference's feed and the correction tail. Each now carries ``mult=N`` beside ``m=N``. Rerun with the rows' own samples, V_REF as seen by twelve tail units reads 0.911 to 0.994 V (``reference``, tt, 8 samples) against 0.909 to 1.005 V, the servo-biased cell gain 5.082 to 5.303 (``servo``, tt, 8 samples) against 5.074 to 5.302, and the no-signal reading from offsets 20.0 to 26.7 uV at tt and 21.4 to 29.3 uV at ff_hot (``floor``, 8 samples each) against 20.1 to 26.8 and 21.5 to 29.3 uV. Only the top of V_REF's spread moved, by 11 mV. The reference's diode and the twelve tail units, which were separate instances already, still set most of that spread, and the cell gain and the offsets come from the replica, the servo's OTA and the cells' pairs, none of which had a multiplier.

Bias budget
   The first reference ran its diode at 10 uA and its pass device and copy at 6.4 uA each, which brought the bias block to 256 uA at tt against 250 uA. The diode now runs at 5 uA (w=2 l=8) and the pass device at half the copy's current across twice the resistance, which gives 248 uA.

Reference loop margin
   Longer pass and copy units (w=10 l=4) put more capacitance on the pass gate, and the margin fell to 59.5 degrees at ss_cold with 9.8 pF on the amplifier output. That capacitor is now 14 pF, which gives 68 to 75 degrees over the five corners.

Top of the output at 1.62 V
   With V_REF 8 % high and all six detectors saturated, the fold's output PMOS kept only 0.023 V of V_SD - V_dsat at ss, -40 C, 1.62 V with low resistors, because the filter node sits a follower V_GS (0.65 V) above out. The fold's PMOS were widened to w=60, the PMOS bank to w=30, and the follower and its replica to w=10 units, which halves their current density. The replica now lifts the filter node by 8/9 of the follower's V_GS (r_t of 4.5 units against r_f of 2), so out at no signal drops by about 0.07 V to 0.24 to 0.31 V. The fold keeps 0.13 V at that crossing.

Tail mirror of one long unit
   The detector tails, the six diodes at ``nref`` and the benches' copies of the unit were w=1 l=2 units of 2 um^2. Their mismatch added to the spread of each detector's step (1.6 to 2.4 % sigma in the Monte Carlo record), and their output conductance let a tail's current rise 0.086 % for 10 mV of drain voltage at tt. A tail's drain is its pair's common source, which follows vdd through the cells' loads. Every device of that mirror is now one w=2 l=8 unit of 16 um^2, seven to a tail with ``mult=7``, so V_REF/(46.8 R_U) a unit is kept. At 1.08 uA the unit's output conductance is 0.026 % of its current for 10 mV. Its V_GS is 0.73 V at tt and 0.76 to 0.77 V at ss_cold (0.70 and 0.75 V before), and its V_dsat is 0.18 and 0.14 V. At ss_cold the tails keep 0.57 to 0.62 V of V_DS - V_dsat at the ``fwr_law`` bench's headroom point (0.60 to 0.65 V before), and 0.54 V at ss_cold_res_low. A w=4 l=4 unit would have kept about 70 mV more and cut the conductance only by a third, and at w=1 l=16 V_GS reaches 0.95 V.

   The results below come from ``signoff sim`` before and after the change, without mismatch unless samples are named, at the seven corners for the blocks and at two for the chain's law. At tt the old tails ran with their drains about 0.25 V above the diodes', so their output conductance had added about 2 % to every detector's current. The step falls by that much, and it keeps 1.7 mV above the row's 72.7 mV at ff_hot_lv_res_high.

   .. list-table::
      :header-rows: 1

      * - figure
        - w=1 l=2
        - w=2 l=8
      * - V_REF seen by twelve tail units
        - 0.913 to 0.992 V
        - 0.908 to 0.985 V
      * - the same at tt, 8 samples
        - 0.910 to 0.994 V (sigma 34 mV)
        - 0.920 to 0.972 V (sigma 20 mV)
      * - detector step at out
        - 75.7 to 82.4 mV
        - 74.4 to 79.8 mV
      * - vdd to out at 10 Hz
        - -25.6 to -27.9 dB
        - -28.5 to -31.1 dB
      * - vdd to out, worst frequency
        - -20.8 dB
        - -22.8 dB
      * - reading error from 1 MHz ripple
        - 0.38 to 0.44 dB
        - 0.30 to 0.38 dB
      * - law conformance at tt, ff_hot_lv_res_high
        - 0.534, 0.737 dB
        - 0.533, 0.734 dB
      * - slope at tt, ff_hot_lv_res_high
        - 5.66, 5.44 mV/dB
        - 5.55, 5.34 mV/dB
      * - least rise a decade at tt, ff_hot_lv_res_high
        - 108.4, 102.6 mV
        - 106.4, 100.7 mV

Benches
-------

Noise source held 1 ns a sample
   The ``floor_noise`` bench first held each sample of its seeded Gaussian source for 1 ns. Every sample is a breakpoint, so on the drawn chain one corner took more than 15 minutes. Each sample is now held 4 ns, and the sinc^2 shape of the held source's density (0.95 at 30 MHz) is taken into the source's gain to t5 when its size is set, so the noise at t5 still equals the .noise integral. A corner takes about 4 minutes, and the reading at tt moved from 42.05 to 42.43 uV.

Current injected into a port's inner name
   The first ``stability`` bench injected its step into ``xdut.xfilter.isum``. That name is a port of the filter, whose net is ``xdut.isum``, so ngspice made a new floating node, and the loop showed no response at all. The bench now drives each block in isolation and injects only into inner nets, and the overshoot script fails on a response with no step.

Planted rectifier fault missed after the stage was drawn
   The planted fault that wires the rectifier's cross-coupling straight patched only ip/fwr.spice. Once the chain simulated the drawn stage's extraction, only det0 still came from that file, so ``function_tt`` read 107.9 mV a decade and the fault went uncaught. The patch now makes the same slip in the layout script as well, and the fault entry rebuilds the layout, so all six rectifiers are wired straight and ``function_tt`` reads 56.6 mV.

Stage noise bench biased by a table
   The first noise bench of the drawn stage set its tail current from a table of the servo's currents, picked by the corner's supply voltage, which went stale whenever the cell changed. Listing the bias block as an undrawn cell of ``signoff/stage.toml`` failed that configuration's noise row, because the block has no layout. The bench now includes ip/bias.spice and biases both stages from an instance of it, so the tails follow the servo at every corner.

Law runs over the time aimed at for CI
   Each of the law bench's 33 levels was a 3 us transient from the rest point, read over the last eight periods, and the 13 law runs took 45 % of CI. A run of five levels at ff_hot_lv_res_high, where the offset loop's corner is lowest, moved by at most 0.015 mV when it stopped at 2.25 us (read from 1.50 us) and by 0.5 mV when it stopped at 1.75 us, so the law and the floor bench now stop at 2.25 us. The floor bench reads its no-signal point from the operating point, which is that case's steady state. Its two samples at ff_hot_lv_res_high read 27.05 and 27.27 uV, against 27.06 and 27.28 uV before. The func and ripple benches stop at 2.25 us as well, and func reads its no-signal point from the operating point too. At ff_hot_lv_res_high func read 102.16 mV a decade against 102.14 mV before, with out_low and out_top unchanged, and ripple at ss_cold_res_low read 0.050 dB against 0.049 dB. The noiseless levels of the floor_noise bench stop at 2.25 us too, and its reading at tt moved from 40.15 to 40.14 uV. A maximum time step of 2 ns saved 20 % but moved readings by up to 0.1 mV, and KLU was no faster, so neither was kept.

Figures lost between operating points
   The first ``out_filter_dc`` deck with V_REF 8 % low kept its idle figures as vectors and printed them after the saturated operating point. Each ``op`` makes a new plot, so the vectors of the idle point were gone and the run failed with "no such variable". The idle figures are now printed, or kept as strings, before the next ``op``.

Point lines of several shapes in one log
   The step bench now prints its waveform as ``point wave`` lines with three values, beside the two-value ``point case`` lines that the settling script reads. The point reader rejected every point line that did not hold exactly two values, so the settling script would have failed on the new lines. The reader now checks the number of values only on the lines of the tag it is asked for.

Law levels stepped in one transient
   Each of the law bench's 33 levels was a transient of its own from the rest point, and the 13 law runs and the nine transistor laws of the ``model`` bench took half of CI's run-minutes. The bench now steps the levels upward from 100 uV in one transient. The source's envelope steps within 2 ns of a zero crossing of the carrier, the first level is held 20 carrier periods and every later one 13, and out is averaged over the last carrier period of each hold (two periods of its 21.4 MHz ripple). The ``model`` bench runs the same deck for its transistor law and reads the same point lines.

   After a 2 dB step, out closes on its reading by a factor of about 2.1 a carrier period at tt and only 1.75 at ff_hot_lv_res_high, where the filter and the offset loop are slowest, so that corner sets the holds. In tuning runs on sample 1 there, made before every multi-unit device drew its own mismatch, holds of 16 and 10 periods left levels up to 0.042 dB low, and 16 and 12 periods (read over two carrier periods) up to 0.018 dB. The deck from rest is kept as sweeps/law_from_rest.sp, and ``make from-rest-check`` (then named ``law-check``) runs both decks at ff_hot_lv_res_high, samples 1 and 2 (seeds 1 and 2, as CI draws them), on transistors with the drawn stage extracted, and prints their difference at each level over the local slope of the law from rest. Its run on commit c0d5341 gave the differences below, worst 0.0125 dB (sample 1, 398 uV) and 0.0110 dB (sample 2, 7.9 mV). The stepped law reads low by about 0.01 dB from the second level on, while the first level, held longest, agrees within 0.001 dB, so conf_db rises from 0.7776 to 0.7874 dB in sample 1 and from 0.9857 to 0.9909 dB in sample 2. The slope is unchanged to 0.0004 mV/dB. CI's row ``conformance_crossings`` holds sample 2 at this corner against 1.0 dB, so the stepped bench takes 0.005 dB of that sample's margin.

   .. list-table::
      :header-rows: 1

      * - level
        - sample 1
        - sample 2
      * - 100 uV
        - +0.0009 dB
        - +0.0005 dB
      * - 126 uV
        - -0.0097 dB
        - -0.0045 dB
      * - 158 uV
        - -0.0077 dB
        - -0.0061 dB
      * - 200 uV
        - -0.0098 dB
        - -0.0052 dB
      * - 251 uV
        - -0.0092 dB
        - -0.0056 dB
      * - 300 uV
        - -0.0089 dB
        - -0.0043 dB
      * - 316 uV
        - -0.0080 dB
        - -0.0017 dB
      * - 398 uV
        - -0.0125 dB
        - -0.0058 dB
      * - 501 uV
        - -0.0116 dB
        - -0.0055 dB
      * - 631 uV
        - -0.0102 dB
        - -0.0053 dB
      * - 794 uV
        - -0.0093 dB
        - -0.0056 dB
      * - 1 mV
        - -0.0092 dB
        - -0.0067 dB
      * - 1.26 mV
        - -0.0096 dB
        - -0.0080 dB
      * - 1.58 mV
        - -0.0102 dB
        - -0.0088 dB
      * - 2 mV
        - -0.0106 dB
        - -0.0093 dB
      * - 2.51 mV
        - -0.0105 dB
        - -0.0092 dB
      * - 3.16 mV
        - -0.0103 dB
        - -0.0092 dB
      * - 3.98 mV
        - -0.0102 dB
        - -0.0094 dB
      * - 5.01 mV
        - -0.0109 dB
        - -0.0101 dB
      * - 6.31 mV
        - -0.0116 dB
        - -0.0109 dB
      * - 7.94 mV
        - -0.0117 dB
        - -0.0110 dB
      * - 10 mV
        - -0.0113 dB
        - -0.0108 dB
      * - 12.6 mV
        - -0.0102 dB
        - -0.0100 dB
      * - 15.8 mV
        - -0.0100 dB
        - -0.0095 dB
      * - 20 mV
        - -0.0095 dB
        - -0.0092 dB
      * - 25.1 mV
        - -0.0099 dB
        - -0.0096 dB
      * - 30 mV
        - -0.0087 dB
        - -0.0084 dB
      * - 31.6 mV
        - -0.0071 dB
        - -0.0068 dB
      * - 39.8 mV
        - -0.0096 dB
        - -0.0092 dB
      * - 50.1 mV
        - -0.0081 dB
        - -0.0080 dB
      * - 63.1 mV
        - -0.0066 dB
        - -0.0064 dB
      * - 79.4 mV
        - -0.0052 dB
        - -0.0052 dB
      * - 100 mV
        - -0.0048 dB
        - -0.0046 dB

   The stepped runs took 569 CPU seconds for the two samples and the runs from rest 1092, on one ngspice thread each, two at once on a shared host. At tt without mismatch, run side by side on the same shared host, a law run from rest took 853 CPU seconds and a stepped one 383, and the stepped law lay within 0.0057 dB of the law from rest at every level (conf_db 0.5233 against 0.5228 dB). Run one at a time under a heavier load, the two took 689 and 407 CPU seconds.

   The floor and func benches step their levels the same way. Every level is held 20 carrier periods, because their steps are whole decades, and the no-signal point is out at the start of the transient, which is the operating point. ``make from-rest-check CHECK_BENCHES="floor func"`` (ff_hot_lv_res_high, samples 1 and 2, and func without mismatch as well) held them against their decks from rest, sweeps/floor_from_rest.sp and sweeps/func_from_rest.sp. Every level agreed within 0.0013 dB and every no-signal point to the printed digit. floor_uv read 26.976 and 27.356 uV against 26.978 and 27.358 uV, min_decade_mv agreed within 0.006 mV, and out_low_v and out_top_margin_v within 0.1 mV. A floor run took 48 CPU seconds against 76 from rest, and a func run 83 against 139.

Recovery transient not shortened
   Cutting the ``recovery`` transients from 6 us to 4 us was tried on the waveforms of three samples at each of ss_cold_res_low, ff_hot_lv_res_high and ss_hot_res_high (read again with the final value taken over the last eight carrier periods before 4 us). After the step to 1 mV the reading still creeps by up to 1.15 mV between 4 us and 6 us, and the settling time then read up to 0.08 us short (1.50 us against 1.58 us at ff_hot_lv_res_high sample 1). The bench keeps its 6 us, because a shorter run would understate the row.

Settled readings of the recovery bench
   The ``recovery`` bench's two reference readings at 100 mV and 10 mV, which set the width of its 1 dB band, now run 2.25 us from rest and are read from 1.50 us, as the law was before it was stepped, instead of 6 us. At ff_hot_lv_res_high samples 1 and 2 they moved by at most 0.05 mV, the limited t5 by 0.8 mV, and the settling times stayed the same to 1 ns (1.578 and 1.461 us), against the 6 us runs of the same samples. A run took about a sixth less time.

Model records propagated again for each trial correction
   The offset balance of the model tries a dozen or so corrections at each level, and every trial ran the whole noisy record (2048 carrier periods) through all five cells and recomputed each cell's pole over the record's frequencies. Cell 1's output does not depend on the correction, which is added after it, so it is now computed once per search, and each cell's pole response is kept for the record's length. On the parameters of a tt sample the model's law with and without noise and its rest reading came out identical to the last bit, and took 17 s against 34 s.

Law with a 2 ns time step
   The stepped law at tt without mismatch ran with a largest time step of 2 ns instead of 1 ns, which took about 30 % less time. The readings moved by up to 0.037 dB (at 126 uV) against the 0.02 dB that the stepped law is held to, so the step stays at 1 ns.

Law plot stopped by a row that misses
   With the shape rows in the configuration, ``signoff sim`` of the law at tt exits non-zero because ``shape_conformance`` misses there, and ``make`` on a fresh clone stopped before it drew doc/plots/law_tt.png. The ``law`` target now goes on to the plot after a missed row, and the plot fails on a log without the law, so a run that failed still stops ``make``. A fresh clone of 7c182b6 then ran ``make`` through in 155 s.

Model block simulations
-----------------------

The model takes its parameters from three decks that ``model/blocks.py`` runs at the corner and sample being judged. ``benches/model_chain.sp`` builds the chain exactly as ``benches/law.sp`` does and comes first in its deck, so that under mismatch the chain draws the same values as in the law bench of the same seed. Its rssi netlist is written into the run folder from ip/rssi.spice, with a 0 V source between ``isum`` and each detector's ``iout`` and a 0 V source in each wire from t0 to det0 and cell 1. Every instance keeps its place, and voltage sources draw no mismatch, so the two netlists cannot drift apart. The deck gives the taps at rest, the response from the source to each tap and the noise at each tap, and then the sample's own blocks:

- each detector's current at rest, from its source in ``iout``;
- each detector's current with every tap limited, at two operating points with 0.3 V across det0's and cell 1's inputs, one in each polarity (t2 to t5 then sit at about ±0.43 V and t1 at +0.30 and -0.33 V, since the offset loop pulls t1 back);
- t0, t1 and t5 over four whole carrier periods of a 2 mV rms transient, fitted with their harmonics by least squares, for cell 1's gain and the offset loop's feedback (see Model of the chain).

``benches/model_cell.sp`` and ``benches/model_blocks.sp`` then measure a loaded cell, lone rectifiers and the filter, biased by the chain's own ``nbl``, ``nbd`` and ``nbx`` and held at its common modes and sum node at rest. These two decks run at the corner without mismatch (see Block instances under mismatch). The reads in the chain added 14 s to a ``model`` run at tt without mismatch (the chain deck took 38 s against 24 s, and the whole run 104 s against 91 s, one run alone on the machine).

Sensed chain against the law bench's draw
   The law deck's own operating point (law.sp's netlist with an ``op`` in place of its sweep) was set beside the sensed chain deck's rest point at ss_cold, samples 1 and 3 of the ``model`` run after mult was added. The tap offsets t0 to t5 (up to 1.25 mV at t5) and out agree in every printed digit, which is under 0.01 uV, so the 0 V sources and the written netlist draw exactly the law bench's mismatch. The check is not part of the bench, because the law deck is another bench's and gives no rest point of its own.

Detector step read at 100 mV
   The first in-chain read of each detector's full-scale current was its mean in a transient labelled 100 mV rms, set against the model's own mean at that level. At ss_cold without mismatch det0 read 5.73 uA against 4.36 uA in the model, and det1 to det5 read 1 to 6 % over the model. Scaled by those ratios, the model's conformance there was 1.88 dB, against 0.54 to 0.55 dB over the CI run's samples at that corner. That transient drove each side of the source with the labelled level's peak against ground, so the source carried 200 mV rms, and at 200 mV the model's det0 reads 5.71 uA. The step is now read at DC with every tap limited, both polarities averaged, and set against the lone rectifier's DC law at the same tap voltages, so it belongs to the detector alone. At ss_cold without mismatch that ratio is 0.995 to 1.000 for the six detectors, and 0.996 to 1.000 at tt.

Source level of the chain's transient
   ``benches/model_chain.sp`` drives each side of the source with 1.414 mV peak against ground, as the first 100 mV read did, while law.sp's ``swing()`` gives each side half the differential peak. Its transient for cell 1 and the loop's feedback is therefore at 2 mV rms, not 1 mV as first labelled. The fit takes the fundamentals of t0, t1 and t5 as they are, so A and F do not depend on the level, and t1 is still linear there (about 11 mV peak at ss_cold). The label now reads 2 mV.

Every DC point needed gmin stepping
   With the chain, a bench bias block and the blocks in one deck, every DC sweep point fell back to dynamic gmin stepping, on Sparse 1.3 and on KLU alike, and the sweeps took about 0.6 s a point (more than five minutes for one deck). Two parts cause it on their own: an instance of the bias block, and the extracted stage (the schematic stage converges directly). Tighter or looser tolerances, more iterations, ``rshunt`` and a larger gmin did not help. The blocks therefore take the chain's bias voltages from bench sources in decks of their own, and the cell's DC law comes from a slow ramp up and back down (10 us each way), whose two halves are averaged so that the lag cancels. The blocks decks run on KLU and the chain deck on Sparse 1.3, because KLU breaks ``.noise``.

Noise analysis with a save list
   ``.noise`` with an active ``save`` list stops with "no data saved for Noise analysis" and prints no spectrum, so no deck that runs ``.noise`` sets one.

Six digits from echo
   ngspice's ``echo`` of a vector keeps six significant digits, which leaves 10 uV steps in a tap voltage near 1.5 V. The chain deck prints each offset as a difference computed in the simulator.

Filter poles
   The filter's response from the sum current to out is not two real poles. A second-order fit gives 1.28 MHz and Q = 0.72 at tt, and ``out_filter_ac`` reads 1.03 MHz at -3 dB and 1.25 MHz at -90 degrees. A fit held to two real poles therefore lands on a double pole (1.40 MHz at tt). The parameter set carries both the real pair and the second-order fit.

Model of the chain
------------------

Detector law between sweep points
   The rectifier's DC law is swept in 2.5 mV steps, and linear interpolation on that grid overstates a square law below a few millivolts by up to three times. At 1 mV rms in, the model read 3.8 mV high at tt. The even part of the law is now a table over v^2, on which a square law interpolates exactly.

Carrier law at small peaks
   Below about 10 mV peak the rectifier's mean current at the carrier moves by less than the six digits that ngspice prints, and the ratio of carrier law to DC law came out as 0.28 at 1 mV. The ratio is now taken only where the carrier step is at least a fiftieth of its largest value, and held below that. It lies between 0.988 and 1.018 at tt.

Carrier ratio between swept peaks
   The carrier law is swept at 20 peaks, 1.46 apart, and the model interpolated the carrier step linearly between them before taking its ratio to the DC law. The step bends like v^2 and then saturates, so the straight line erred by up to 2 %: at tt sample 1 the ratio read 1.018 at 30 mV peak and 0.988 at 200 mV, where the swept points give 0.999 to 1.001. The error put bumps of about 1 mV into the model's law between taps, and the agreement at tt sample 1 read 0.517 dB. The ratio itself is now computed at each swept peak and interpolated over log peak, which gives 0.433 dB on the same logs.

Cell 1's gain at the carrier
   The chain's .ac gives t1/t0 = 5.02 at the carrier at tt, while a transient at 2 mV rms gives 4.85 and the lone loaded cell 4.82. At the carrier the offset loop's small residual output adds F t5 to t1, so at rest t1 = A t0 + F t5 with t5 = G t1, and t1/t0 = A/(1 - F G). Cell 1 first took the lone cell's gain and phase, as if a limited t5 opened that path. It does not open it: a limited t5 keeps feeding its fundamental back, and the lift it gives t1 falls only as t0 grows. In the 2 mV transient t1 is linear and t5 limited, which gives a second equation beside the .ac, and A and F follow for each sample. Without mismatch A is 4.7285 at ss_cold and 4.8167 at tt, within 0.05 % of the lone cell (4.7302 and 4.8191), and the lift at rest is 3.9 and 4.2 %. The model now adds F times t5's fundamental at t1, found by four fixed-point steps around the offset balance, and cell 1 takes the sample's own A. In ss_cold sample 3, drawn before mult was added, the model's t1/t0 is then lifted by 3.7 % at 100 uV, 2.2 % at 300 uV and 0.8 % at 1 mV. The noisy law takes the lift of the noiseless record at the same level. The other cells take their gains from the chain's .ac.

Each detector's own law
   The rectifiers of the drawn stages share one summing wire, so the model first took every detector's law from one lone instance without mismatch. Their spread in the sample is large (in ss_cold sample 3 of the ``model`` run, det4 rests at 2.94 uA and det2 at 2.44 uA against 2.56 uA without mismatch). Each detector's law is now the lone law moved to the detector's own rest current and scaled by the ratio of its step to the lone law's step at the same limited tap voltages. The rest currents alone only move the pedestal, which the chain's own rest reading already sets, so the steps are what changes the law.

Block instances under mismatch
   A lone block instance draws its own mismatch, not that of the chain's sample. With every deck under mismatch, the model's slope at tt fell from 5.52 to 5.02 and 5.07 mV/dB in two samples while the transistors read 5.57 and 5.75, and the agreement with the transistor law was 1.00 and 1.11 dB. The cell and rectifier decks now run at the corner without mismatch, biased from the sample's own bias nets, and the sample enters through the chain deck: its rest point, its taps' gains and phases and its noise.

Cell pole from the gain alone
   A single pole placed to give the cell's gain at the carrier (26.3 MHz at tt) made the limited taps too round. At 100 mV in, t3 read 0.436 V rms against 0.471 V on transistors, and the model's law fell 6 mV under the transistors' at the top. The cell's phase at the carrier (-19.5 degrees) gives a pole of 30 MHz, and the remaining 1.7 % of gain is taken as a scale on the cell's input, which keeps the limited swing of the DC transfer. Agreement at tt without mismatch went from 0.58 to 0.44 dB.

Load capacitance that falls with limiting
   The next pair's gate capacitance collapses when that pair is steered, so a pole that speeds up with limiting was tried as well, with 30 % of the tap capacitance held fixed. It brought the tap swings within 1 % of the transistors' at 1, 10 and 100 mV, but the zero crossings slowed, the rectified current fell, and the agreement did not improve (0.50 to 0.59 dB with the fixed share guessed, not simulated). It was not kept, and a time-stepped cell would also cost a noisy law about 10 times more.

Model agreement
   The largest difference between the model's conformance curve and the transistors', each against its own line, was 0.44 dB at tt without mismatch, and 0.41 to 0.69 dB over the nine samples of the CI run of ef70c05 at tt, ss_cold and ff_hot, six of them over the 0.5 dB row. The model's curves hardly changed from sample to sample, while the transistors' conformance spread from 0.50 to 0.92 dB, and the worst differences lay at the bottom of the range in the samples with a large bottom error on transistors. Three attempts are recorded above: cell poles from the gain alone (0.58 dB at tt), blocks at the sample's own mismatch and then at the corner without it (1.00 to 1.11, then 0.58 to 0.72 dB at the samples), and the pole from the phase (0.44, 0.46 and 0.61 dB).

   The model now reads each detector's step, cell 1's gain and the offset loop's lift in the sample's own chain (see Model block simulations, Cell 1's gain at the carrier and Each detector's own law). Its ``model`` runs of commit 8b928a1 (``signoff sim`` with three samples a corner, after mult was added) read as below, beside the CI run of ef70c05, which drew other values before mult was added. The ss_cold runs were made at 7b1f38b, before the carrier ratio was interpolated (see Carrier ratio between swept peaks), and the model of 8b928a1 was replayed on their block and law logs.

   .. list-table::
      :header-rows: 1

      * - corner
        - sample
        - conformance, transistors (dB)
        - agreement, model of ef70c05 (dB)
        - agreement, model of 8b928a1 (dB)
      * - tt
        - 1
        - 0.60
        - 0.46
        - 0.43
      * - tt
        - 2
        - 0.80
        - 0.60
        - 0.40
      * - tt
        - 3
        - 0.80
        - 0.68
        - 0.45
      * - ss_cold
        - 1
        - 0.50
        - 0.41
        - 0.42 (replayed; 7b1f38b read 0.37)
      * - ss_cold
        - 2
        - 0.66
        - 0.66
        - 0.41 (replayed; 7b1f38b read 0.35)
      * - ss_cold
        - 3
        - 0.65
        - 0.69
        - 0.39 (replayed; 7b1f38b read 0.39)
      * - ff_hot
        - 1
        - 0.74
        - 0.48
        - 0.56
      * - ff_hot
        - 2
        - 0.92
        - 0.65
        - 0.54
      * - ff_hot
        - 3
        - 0.90
        - 0.63
        - 0.58

   Replayed on the law and block logs of ss_cold sample 3 from a run before mult was added (0.695 dB with the model of ef70c05), cell 1's own gain alone gave 0.699 dB, with the lift 0.628 dB, the detectors' steps without the lift 0.464 dB, and all three 0.396 dB. The parts therefore act together: the steps set the sample's spread, and the lift raises the bottom by 0.3 dB of input at 100 uV.

   The remaining difference has one smooth shape in every sample: against its line the model reads 0.3 to 0.4 dB low at 100 uV and at the top, and up to 0.3 dB high between 1 and 4 mV. On the absolute readings of ss_cold sample 1 (7b1f38b) the model follows the transistors within 0.5 mV up to 1.6 mV, then falls behind by 1 to 2 mV at each tap that limits above it, 7.7 mV at 100 mV. A shortfall that grows from the middle of the range bends against a line into exactly that shape. At ff_hot sample 1 it is largest at the top (-0.56 dB at 100 mV), where det0 and det1 carry the law's slope. Two further attempts were replayed on the logs of the ``model`` runs and not kept:

   - det1 to det5 scaled by the ratio of their in-chain means at 100 mV to the model's: the slope came within 0.4 % of the transistors', but the agreement stayed at 0.42 dB (ss_cold sample 3, drawn before mult was added), because det4 and det5 rose at the bottom as well (those means came from the read made at 200 mV rms, see Detector step read at 100 mV);
   - each detector's law scaled by the ratio of its limited current, not its step, to the lone instance's: 0.46, 0.44, 0.72 and 0.51 dB at ss_cold samples 1 to 3 and tt sample 1 (7b1f38b), against 0.37, 0.35, 0.39 and 0.52 dB with the steps.

   Over the nine samples the model of 8b928a1 reads 0.39 to 0.58 dB, with three samples out, all at ff_hot, against 0.41 to 0.69 dB and six out for the model of ef70c05 on the same logs. A ``model`` run at ff_hot with three samples at 895fa80 (``signoff sim`` into build/sim/ff_base), whose model is that of 8b928a1, read 0.560, 0.540 and 0.581 dB again. The row stays open.

   The shortfall was then traced in transients of the chain at one level, driven as law.sp drives it and held 32 carrier periods at ss_cold and 16 at ff_hot, with each detector's current read through its 0 V source. Lone detectors were fed copies of the chain's own nodes (behavioural sources, which load nothing), and their means were set beside the in-chain ones. Every figure below is without mismatch, on the chain with the drawn stage's extraction, over the last carrier period, and the model is that of 895fa80 on its block decks at the same corner.

   .. list-table:: Detector means in the chain and in the model (uA)
      :header-rows: 1

      * - corner, level
        - source
        - det0
        - det1
        - det2
        - det3
        - det4
        - det5
        - sum
      * - ss_cold, 10 mV
        - chain
        - 2.571
        - 3.098
        - 5.765
        - 6.570
        - 6.770
        - 6.859
        - 31.63
      * - ss_cold, 10 mV
        - model
        - 2.592
        - 3.112
        - 5.789
        - 6.564
        - 6.631
        - 6.763
        - 31.45
      * - ss_cold, 100 mV
        - chain
        - 4.397
        - 6.275
        - 6.698
        - 6.803
        - 6.814
        - 6.862
        - 37.85
      * - ss_cold, 100 mV
        - model
        - 4.383
        - 6.308
        - 6.629
        - 6.643
        - 6.632
        - 6.824
        - 37.42
      * - ff_hot, 100 mV
        - chain
        - 4.819
        - 7.728
        - 8.374
        - 8.549
        - 8.577
        - 8.621
        - 46.67
      * - ff_hot, 100 mV
        - model
        - 4.816
        - 7.769
        - 8.352
        - 8.396
        - 8.388
        - 8.460
        - 46.18

   det0 is not short. At ss_cold and 100 mV a lone det0 reads 4.397 uA on t0's own two wires, 4.397 uA on t0's difference with its common mode held (filtered over 1 us), and 4.364 uA on a clean sine at the .ac's input gain. t0's fundamental is 0.1170 V peak against 0.1151 V from the .ac (1.7 % more at 100 mV, none at 10 mV), because the gate capacitance on t0 falls at large swings, and that gives the 0.03 uA. On t1 a lone detector reads 6.278 uA on the wires and 6.280 uA with the common mode held. So t0's common mode, det0's carrier law at large peaks and t1's swing shape each move the sum by 0.03 uA or less.

   The shortfall lies in the detectors on limited taps, whose taps are squarer in the chain than in the model. At ff_hot and 100 mV t4's fundamental is 0.745 V against 0.709 V in the model and its third harmonic 0.223 V against 0.177 V. A single pole gives that ratio of third harmonic to fundamental near 60 MHz, against 33 to 34 MHz for cells 1 to 4 from their phase at the carrier. The 0.48 uA by which the model's sum falls short there splits as follows (det3 and det4, uA):

   .. list-table::
      :header-rows: 1

      * - step
        - det3
        - det4
      * - model
        - 8.396
        - 8.388
      * - the model's detector law on the chain's recorded tap difference
        - 8.466
        - 8.476
      * - lone detector on that difference, common mode, nbd and sum node held
        - 8.481
        - 8.497
      * - lone detector on the tap's wires, which swing 0.20 and 0.23 V pp in common mode at twice the carrier
        - 8.501
        - 8.523
      * - detector of the drawn stage in the chain
        - 8.549
        - 8.577

   Over the six detectors the tap shape gives 0.26 uA (46.45 uA from the law on the recorded taps). The lone detector's own response to fast edges adds 0.015 to 0.041 uA on det3 to det5, because its source nodes lag a fast crossing. On trapezoids of ±0.59 V, at the chain's rest nbd, sum node and tap common mode, a lone detector reads 8.706, 8.683, 8.563 and 8.259 uA with crossings of 0.25, 1, 4 and 16 ns, against 8.617, 8.599, 8.530 and 8.252 uA from its DC law. Holding nbd or the sum node in place of their in-chain copies moves det3 and det4 by 0.004 uA or less. The last 0.05 uA on each comes with the drawn stage's own detector. The lone instance is the schematic one, without the extracted parasitics and diffusion areas, and on t1 at ss_cold, whose edges are slow, a lone detector on the wires agrees with det1 in the chain within 0.003 uA. The model's detector laws come from that schematic instance and are set to the drawn detectors only at DC (see Each detector's own law).

   Two mends were tried on the ff_hot record at 100 mV and not kept. A cell whose load capacitance falls to half as the next pair steers, with its pole at balance held to the phase at the carrier, brought the fundamentals of t2 to t4 within 2 % of the chain's and their third harmonics within 4 %, but raised the model's sum only from 46.18 to 46.31 uA, and it needs a time-stepped cell, which the noisy law cannot afford. A time-stepped pair whose common source lags the tail (0.25 ns) and is pulled by its gates' capacitance (half of the node's), fitted to the trapezoid reads within 0.012 uA, predicts 0.014, 0.023 and 0.040 uA on the chain's taps against the lone detectors' 0.015, 0.021 and 0.041 uA, but adds only 0.06 uA on the model's rounder taps. The mend needs a cell that reproduces the limited taps' edges and a detector law for fast edges taken from the drawn stage, not from the lone schematic instance.

   Both needs are now met by one block simulation. ``benches/model_tone.sp`` drives a drawn stage, loaded by a second and a third as in the chain, with the carrier at 16 peaks from 5 mV to 1 V, each held six periods. It reads the stage's fundamentals and its own detector's mean current. The model keeps its one-pole cell, and for every cell that drives a pair it raises the pole with the level at the cell's input (taken as the peak of a sine of the input's power). At each peak the pole is the one that gives the tone's detector step through the model's cell and detector law, over a scale read at the peaks of 20 mV or less, where the cell and its load are linear. Every cell drives a pair since t5 has its copy of the cell pair (see The law's shape), so all five take the ratio. The fitted pole rises to 3.3 to 4.4 times its small-signal value at peaks of 0.8 V and more, and before t5 had its copy of the pair, cell 5's pole in the chain was 3.7 to 4.0 times that of cells 1 to 4, which is the bound for a load with the next pair's gate capacitance gone. In the detector's transition the fit asks for a pole up to 40 % lower, because there the model's detector gives a little more current than the drawn one. The load cannot gain capacitance, so the ratio is held at 1 or more and never falls with the level, and the detector's own law keeps that difference. On the law and block logs of ``model`` runs made before the servo change below, with three samples a corner (``signoff sim``), the nine samples of CI read 0.34, 0.39 and 0.31 dB at tt, 0.34, 0.26 and 0.30 dB at ss_cold and 0.29, 0.31 and 0.30 dB at ff_hot, against 0.44, 0.39, 0.40, 0.36, 0.38, 0.38, 0.56, 0.49 and 0.51 dB with the fixed pole. The ratio as fitted, falling in the transition, read 0.22 to 0.45 dB, and a ratio fitted to the tone's fundamental instead of its detector read 0.58 to 0.64 dB at ff_hot, because the fundamental hardly moves once the tap limits. The tone deck adds about 15 s to each ``model`` and ``model_floor`` run.

Fold fault and the slope
   The planted fault that draws the fold 1:1 was first aimed at a row on the model's slope at tt. The fault sends twice the current into the filter, but the top of out runs into its headroom, and the slope read 7.13 mV/dB, inside the 4.8 to 7.2 window. The same fault puts the model's conformance at 9.1 dB, so the fault is aimed at the model's conformance at tt.


Bottom of the range under mismatch
----------------------------------

The Monte Carlo record (``make montecarlo``, seed 11, see the records) draws 16 samples of the chain at each of ff_hot and ff_hot_lv_res_high, with seeds that CI does not use. The figures below are those of ff_hot, the corner that the record completed in its first run, and ff_hot_lv_res_high follows them. Every bench of the chain builds it from the same instances in the same order, so sample k of the law, floor, floor_noise, model and model_floor benches is one and the same circuit, and the ``model_floor`` bench reads each sample's own cell gains at the carrier, detector rest currents and steps, and tap offsets at rest in the sample's chain. The error at 100 uV on transistors sets the conformance in nearly every sample (at ff_hot the two figures correlate with r = 0.998, and they are the same number in 11 of the 16 samples).

Error at 100 uV against each candidate
   Over the 16 samples the error at 100 uV spans 0.33 to 0.70 dB at ff_hot (mean 0.54, sigma 0.11). Its correlation with each candidate, read in the same samples, is given below. The five cells' gains move together (their correlation is 0.99 or more in every pair), because every cell tail copies the replica servo's gate, so they enter as one figure, the chain's gain to t5.

   .. list-table::
      :header-rows: 1

      * - figure, read in the sample
        - spread over 16 samples
        - r with the error at 100 uV
      * - gain to t5 at the carrier (five cells together)
        - 68.7 to 71.5 dB (sigma 0.85 dB)
        - -0.58
      * - no-signal reading from offsets, transistors
        - 19.2 to 26.0 uV
        - +0.71
      * - slope of the line, transistors
        - 5.61 to 6.01 mV/dB
        - +0.57
      * - full-scale step of det4, det5
        - sigma 1.6 %, 2.4 %
        - -0.64, -0.41
      * - full-scale step of det0 to det3
        - sigma 1.6 to 2.3 %
        - -0.30 to +0.03
      * - rest current of each detector
        - sigma 3.1 to 3.8 %
        - -0.41 to +0.09
      * - offset at rest of t5 (signed)
        - -2.9 to +1.3 mV
        - +0.61
      * - offset at rest of t1 to t4 (signed)
        - sigma 0.25 to 0.40 mV
        - -0.20 to +0.42

Mechanism
   The spread is set by the chain's gain, and the gain by the replica servo. The servo's own mismatch (the replica pair's offset against its 14 mV input, the OTA's offset and the ratio of the two resistor strings) moves every cell's gain together by about 2 % (sigma), so the gain to t5 spreads by 0.85 dB (sigma) over the samples. A sample with less gain puts less signal on t4 and t5 at 100 uV, where their rectifiers are still in their square law, and maps the rest currents to a higher input level through its line: the no-signal reading from offsets rises as the gain falls (r = -0.97 between the gain to t5 and that reading), and the foot of the law, where the last detectors' square law meets the no-signal level, moves up toward 100 uV. The same samples have the steeper slope (r = -0.71 between the gain and the slope), because a stage then spans fewer dB for the same detector step, which is why the worse samples at ff_hot read the steeper slope. Least squares on the gain to t5 and the no-signal reading from offsets explain 64 % of the variance of the error at 100 uV. The detectors' own steps vary by 1.6 to 2.4 % (sigma) each but independently, and only det4's and det5's, which carry the bottom of the range, show in the error. V_REF as the tails see it (0.926 to 0.992 V over the record's 16 samples at ff_hot, in its own draw) moves every step together, and its spread is smaller than the gain's effect. The tap offsets at rest (up to 3 mV at t5) change the error by less than their spread suggests, because the loop holds t5's mean and a square-law detector turns a small offset into a small current.

The same corner at low supply and high resistors
   The record's ff_hot_lv_res_high part (16 samples, run on the same circuit after the ff_hot part) shows the same mechanism. The error at 100 uV spans 0.43 to 0.75 dB (mean 0.63, sigma 0.10) and sets the conformance in every sample. The gain to t5 at the carrier spans 68.9 dB on average with a sigma of 0.65 dB, and it correlates with the no-signal reading from offsets at r = -0.91. The error at 100 uV correlates with that reading at +0.70, with t5's offset at rest at +0.51, with det4's step at -0.65 and with the gain to t5 at -0.42, and least squares on the gain and the reading from offsets explain 73 % of its variance. The noise is higher at this corner, so the model's no-signal reading with noise (42.0 to 46.1 uV) follows the error at 100 uV more closely than at ff_hot (r = +0.89).

Servo gain under mismatch
   The ``servo`` bench of the same record (its own circuit, so another draw) reads a stage gain of 5.069 to 5.501 at ff_hot (mean 5.271, sigma 0.127). The ``cell_gain`` row (5.044 to 5.356, within 3 % of 5.2) draws its eight samples at tt, where CI's samples hold, and at ff_hot this population misses it in five of the 16 samples, all above 5.356. The same servo error that spreads the bottom of the range therefore also leaves the gain row without margin at 85 C. It is the first lever for the margin at the bottom: a replica and OTA matched for a gain spread under about 1 % (sigma), before the detectors' own currents.

Supply at the output
--------------------

The ``supply_out`` bench drives vdd with an AC source and reads out from 10 Hz to 10 MHz with no signal, then reads out at 1 mV rms in while 20 mV pk of 1 MHz rides on vdd. The figures below come from that bench and from probes of the same chain at tt, with the drawn stage extracted and the other blocks as schematics.

Supply reaching out through the slope reference
   vdd reached out at -25 dB below 10 kHz and +7.2 dB near 1 MHz at tt, and 20 mV of 1 MHz ripple at 1 mV in moved out by 158 mV pk-pk, 13.2 dB of reading (13.0 to 14.6 dB at tt, ss_cold and ff_hot). Moving the fold's summing capacitor from vss to vdd changed the response by less than 0.5 dB, so the fold was not the main path. A probe of the bias nets found it: ``nref``, and with it ``nbd`` and every detector tail, followed vdd at up to 0 dB near 1.6 MHz. The slope reference's compensation capacitor went from the amplifier output to vss, so above the reference loop's bandwidth the pass devices' gate stood still while their sources moved with vdd, and the reference current followed the supply. The capacitor now goes to vdd. The NMOS follower that drives the pass gate now sits in its own p-well with its body on its source, because with its body at vss the gate moved only 0.85 times as far as the amplifier output. ``nref`` now stays 43 dB or more under vdd up to 1.6 MHz, and the worst of vdd to out fell to -19.5 dB. The follower's higher gain cut the reference loop's margin to 62 degrees at ss_cold, and the capacitor was raised from 14 to 17.6 pF (67 degrees).

The fold follower's body
   With the reference fixed, the fold's PMOS gate lagged vdd above 100 kHz. Its NMOS follower from isum had its body at vss, so isum had to move 1.16 times as far as vdd to keep the fold's V_SG, and a capacitor on isum cannot move it so. The follower now sits in its own p-well, and the summing capacitor goes to vdd, so isum follows vdd within -63 dB and the worst of vdd to out fell to -23.7 dB at tt (-27.2 dB below 10 kHz). isum sits 0.14 V lower (see Summing node level). The fold loop's gain rose with the follower's, and its step overshot by 9.7 % at ss_cold_res_low. The summing capacitor grew from 32 x 32 um to 40 x 40 um, which gives 3.4 % at most over the seven corners.

What still reaches out
   After these two changes the bench read -20.8 to -23.2 dB worst over the seven corners, and 0.38 to 0.44 dB of reading error from 20 mV of 1 MHz ripple at 1 mV in. The tail mirror of one w=2 l=8 unit (see Slope reference) cut the tails' output conductance to a third, and the clean-clone run now reads -22.8 to -24.8 dB worst (-28.5 to -31.1 dB at 10 Hz) against the -40 dB of the ``output_supply_rejection`` row, and 0.30 to 0.38 dB against 0.1 dB. Two causes are left, and neither sits in the fold's PMOS references.

   * Below about 100 kHz the detectors' own currents rise 0.1 % for 10 mV of vdd. A tail's drain is its pair's common source, which follows the tap's common mode, and the cells' resistor loads tie that to vdd, so the w=1 l=2 tail units change their current through their output conductance (5.9 nA of 7.6 uA for 10 mV at tt). V_REF's own supply dependence (the reference's resistor node at -39 dB of vdd) adds about a third as much, and the fold's output PMOS, whose drain sits on the filter node while its source moves, adds its own output conductance. Before the changes above, these three moved out by 0.24, 0.10 and 0.18 mV for 10 mV of vdd at tt, and the follower by 0.05 mV.
   * From about 100 kHz to 2 MHz the summing node must follow vdd, because the taps' common mode and so the detectors' headroom follow vdd, but its capacitance to vss (the rectifiers' drains and the wiring, about 0.4 pF) draws a current that the fold supplies and copies at one half into R_F. With 1 pF added on isum the 630 kHz point rose from -23.7 to -18.7 dB, and with the fold's gate held to vdd by an ideal capacitor in a probe it fell to -33 dB.

   Two changes were tried and not kept: the fold's PMOS at w=120 l=2 moved the response by 1.3 dB below 100 kHz at four times the gate area, and a filter capacitor nine times larger on ``nbd`` changed nothing, because the tails' own gate-drain capacitance, not the filter resistor, drives ``nbd`` at high frequency. The row needs the tails' output conductance removed (a cascode on the long unit) and a summing node that is held against vss above a low corner while it follows vdd at DC, for example a common-gate NMOS between the fold and isum whose gate is a filtered vdd-referenced level. The latter costs the detectors about 0.15 V of headroom at ff_hot_lv_res_high, where they keep 0.26 V, and is a change to the plan. Both rows stay pending.

   The record on pooled seeds of commit 14af6e2 (doc/records.rst) holds every one of its 64 law samples within 0.80 dB (worst 0.76 dB), after the short cell pair with linear tap loads lowered the law's own error at the hot corners. The means fell by 0.07 to 0.12 dB against the former record of seed 11, but the worst samples hardly moved and the sigma rose to 0.13 dB at ff_hot, because the spread is still the no-signal reading from offsets, det4's step and the gain to t5. The least-squares fit over the record's samples gives the reading from offsets the largest weight at every corner and t5's offset at rest none, so the loop's residual is not the next lever. The servo's own bench reads 1.6 to 1.8 % sigma there, above its 1.5 % budget, which its half-area replica pair explains.

The law's shape
---------------

With no mismatch the law bench reads a conformance of 0.534 dB at tt and 0.737 dB at ff_hot_lv_res_high, with the drawn stage extracted. Against its own line from 300 uV to 30 mV the law ripples by 0.356 and 0.346 dB with one stage's period, and it sits 0.25 dB or more over that line from 100 uV up to -76.5 and -76.0 dBV (the foot). These are the figures to design down before the spread between parts.

Where the ripple comes from
   ``make law-shape`` (``model/law_shape.py``) builds the chain from the blocks' own laws at one corner. Each cell is its odd DC transfer (``sweeps/cell_dc.sp``, loaded by a next stage and biased by the servo) followed by the one pole that loses the cell's gain at 10.7 MHz (``lim_cell_ac``), and each detector is the even part of the ``fwr_law`` DC transfer averaged over its tap's waveform. t0's gain, each cell's gain in the chain, det0's law and the offset loop's feedback at the carrier come from the ``model`` bench's block simulations. Adding one effect at a time gives the ripple against the narrow line below (one run of the target at each corner, stage extracted).

   .. list-table::
      :header-rows: 1

      * - design
        - tt
        - ff_hot_lv_res_high
      * - five tanh cells with the rectifier's own law
        - 0.299 dB
        - 0.317 dB
      * - the cell's own DC transfer
        - 0.305 dB
        - 0.321 dB
      * - one pole (26.3 and 22.7 MHz)
        - 0.275 dB
        - 0.249 dB
      * - each cell's own pole in the chain (cell 5 drives no next pair)
        - 0.291 dB
        - 0.291 dB
      * - det0's own law
        - 0.291 dB
        - 0.291 dB
      * - the offset loop's lift at t1
        - 0.292 dB
        - 0.272 dB
      * - transistors, law bench
        - 0.356 dB
        - 0.346 dB

   The rectifier's own law sets the ripple. It goes from its square law to saturation within about 19 dB of input, against a stage spacing of 14.3 dB, so the sum of six such steps cannot be straight to better than about 0.3 dB. The cells' bandwidth lowers the ripple a little, because a pole rounds the limited taps, and det0 adds nothing, because t0 sits at the taps' common mode. With ideal cells, the ripple stays between 0.26 and 0.36 dB for half-scales from 65 to 174 mV rms. The estimate is noiseless and misses about 0.06 dB of ripple and most of the foot: at -80 dBV the transistors sit about 0.6 dB over it, as the ``model`` bench does.

Candidates
   Each candidate was simulated on its own block benches, on the schematic with the candidate's sizes and no mismatch, and its law was estimated with the candidate's block laws. The short pair also had its own law runs on the schematic, against today's schematic law of 0.449 and 0.552 dB (conformance), 0.344 and 0.354 dB (ripple) and -77.2 and -76.9 dBV (foot).

   .. list-table::
      :header-rows: 1

      * - figure (tt / ff_hot_lv_res_high)
        - stage of today
        - cell pair at l=0.5
        - cell loads at l=15 (R_L -6 %)
        - rectifier k = 3, tails of 8 units
        - rectifier units w=2 l=0.5
      * - cell pole (``lim_cell_ac``)
        - 32.5 / 28.0 MHz
        - 49.7 / 42.6 MHz
        - 34.4 / 29.6 MHz
        - as today
        - 33.0 / 28.3 MHz
      * - cell DC gain, gain at the carrier
        - 5.26 / 5.27, 13.85 / 13.69 dB
        - 5.26 / 5.27, 14.14 / 14.05 dB
        - 5.25 / 5.26, 13.90 / 13.75 dB
        - as today
        - 5.26 / 5.27, 13.87 / 13.71 dB
      * - V_L, cell headroom (``lim_cell_limit``)
        - 0.515 / 0.583 V, 0.215 / 0.067 V
        - 0.498 / 0.571 V, 0.245 / 0.093 V
        - 0.520 / 0.587 V, 0.212 / 0.064 V
        - as today
        - as today
      * - gain to t5 at the carrier (``nbw``)
        - 68.45 / 67.83 dB
        - 70.50 / 70.20 dB
        - 68.67 / 68.12 dB
        - not run
        - not run
      * - half-scale, input capacitance a side (``fwr_law``)
        - 108.8 / 121.6 mV, 56.0 / 54.7 fF
        - as today
        - as today
        - 105.8 / 117.5 mV, 50.6 / 49.3 fF
        - 126.4 / 136.1 mV, 20.6 / 20.2 fF
      * - detector rest current, full-scale step
        - 2.84 / 2.36 uA, 4.83 / 4.00 uA
        - as today
        - as today
        - 4.08 / 3.40 uA, 4.67 / 3.88 uA
        - 2.87 / 2.39 uA, 4.74 / 3.92 uA
      * - ripple of the estimate
        - 0.299 / 0.274 dB
        - 0.322 / 0.317 dB
        - 0.321 / 0.300 dB
        - 0.286 / 0.258 dB
        - 0.317 / 0.293 dB
      * - law on the schematic: conformance, ripple, foot
        - 0.449 / 0.552 dB, 0.344 / 0.354 dB, -77.2 / -76.9 dBV
        - 0.445 / 0.472 dB, 0.338 / 0.362 dB, -69.8 / -69.5 dBV
        - not run
        - not run
        - not run
      * - input noise, noise bandwidth (``input_noise``, ``nbw``)
        - 38.1 / 44.7 uV, 24.6 / 26.0 MHz
        - 36.1 / 40.5 uV, 25.9 / 24.9 MHz
        - 37.3 / 43.4 uV, 24.5 / 25.3 MHz
        - not run
        - not run
      * - power at tt (``power``)
        - 3.40 mW
        - 3.29 mW
        - 3.60 mW
        - not run
        - not run

   No candidate moves the ripple by more than 0.04 dB in the estimate, so none reaches 0.25 dB. The short pair is the next cell to try: at the same DC gain it adds 2.0 to 2.4 dB of gain to t5, its input noise is 40.5 uV at ff_hot_lv_res_high (under the 42 uV of ``input_noise``), it takes 0.1 mW less, and its error at 100 uV falls from 0.365 to 0.277 dB at tt and from 0.552 to 0.358 dB at ff_hot_lv_res_high. Its foot reads -69.8 dBV only because a hump of the ripple near -72 dBV joins the run that starts at 100 uV, so the foot figure must be read beside the error curve. Its pairs have half the area of today's, in the replica too, so the cells' offsets and the servo's gain spread must be run with samples before it is taken, and the stage must be redrawn. A ripple of 0.25 dB needs another rectifier law, not another half-scale. In the estimate alone, a second rectifier on each tap with 2.3 times the half-scale and half of each tail current brings the ripple to 0.12 dB at tt, but it raises the bottom of the law. A first design of it follows.

Split rectifier
   A second rectifier on each tap whose law sits about half a stage spacing higher cancels most of the ripple, because its ripple is half a period away from that of the first. In the estimate, today's law on four sevenths of the tail beside the same law on three sevenths and at 2.0 to 2.3 times the input reads 0.14 dB at tt. The candidate keeps the seven tail units of each pair and splits them four to three. Four units feed today's pairs, and three feed a wide pair of w=2 l=0.5 units, each unit with its own source resistor of about 45 kohm (res_high_po_0p35, l=40). Every unit of a pair sees the same resistor, so the idle split stays at k = 4 and the rest current does not move. Alone, the wide half reaches half of its step at 0.33 V with 199.8 mV rms at tt. Its source drop is a tail current of V_REF/R_U through a res_high_po resistor, so the wide half's spread does not follow the resistor corner.

   The block rows come from scratch copies of the ``fwr_law`` deck that instantiate each candidate, on the schematic at tt and ff_hot_lv_res_high without mismatch. The estimate is ``model/law_shape.py`` with the candidate's DC law in the blocks of ``make law-shape`` at the same corner, which has the drawn stage extracted. The law, ``lim_cell_ac`` and ``out_filter_dc`` rows are single schematic runs at tt without mismatch, with the candidate in ``fwr`` and today's chain otherwise, beside a run of today's chain in the same series.

   .. list-table::
      :header-rows: 1

      * - figure (tt / ff_hot_lv_res_high)
        - rectifier of today
        - split, wide half degenerated
        - split, wide half of w=1 l=2 units
        - one degenerated rectifier (l=10, seven units)
      * - half-scale, input capacitance a side (``fwr_law``)
        - 108.1 / 120.9 mV, 55.9 / 54.6 fF
        - 138.3 / 149.0 mV, 69.1 / 68.0 fF
        - 128.5 / 138.2 mV, 91.3 / 89.1 fF
        - 170.3 / 179.9 mV, 46.5 / 46.5 fF
      * - rest current, step at 0.33 V and at 0.52 V
        - 2.80 / 2.32 uA, 4.73 / 3.91 uA, 4.75 uA / not run
        - 2.83 / 2.35 uA, 4.50 / 3.65 uA, 4.70 / 3.90 uA
        - 2.84 / 2.35 uA, 4.64 / 3.82 uA, 4.70 / 3.90 uA
        - 2.86 / 2.37 uA, 4.55 / 3.68 uA, 4.67 / 3.88 uA
      * - least V_DS - V_dsat at 0.33 V peak, V_REF 8 % high
        - 0.340 / 0.256 V
        - 0.328 / 0.243 V
        - 0.328 / 0.239 V
        - 0.339 / 0.255 V
      * - ripple and conformance of the estimate
        - 0.296 / 0.277 dB, 0.480 / 0.551 dB
        - 0.116 / 0.178 dB, 0.303 / 0.364 dB
        - 0.169 / 0.223 dB, 0.394 / 0.461 dB
        - 0.398 / 0.430 dB, 0.587 / 0.536 dB
      * - error at 100 uV and signal current there against today's, estimate
        - 0.096 / 0.264 dB
        - 0.182 / 0.250 dB, -1.60 / -1.69 dB
        - 0.260 / 0.363 dB, -0.95 / -0.86 dB
        - 0.587 / 0.536 dB, -2.76 / -2.87 dB
      * - cell pole (``lim_cell_ac``), step and rest level at out (``out_filter_dc``), tt
        - 32.54 MHz, 78.3 mV, 0.268 V
        - 32.38 MHz, 74.7 mV, 0.271 V
        - not run
        - not run
      * - law at tt: conformance, ripple, error at 100 uV, foot
        - 0.452 dB, 0.361 dB, 0.366 dB, -77.0 dBV
        - 0.602 dB, 0.188 dB, 0.602 dB, -71.7 dBV
        - not run
        - not run

   On the schematic the split holds the law within 0.10 dB of its line from -68 to -20 dBV at tt, and the 0.188 dB of its ripple figure is the foot reaching 300 uV, not a ripple. It is not taken, because it lifts the bottom of the law. The foot rises from -77.0 to -71.7 dBV and the error at 100 uV from 0.37 to 0.60 dB, against 0.18 dB in the estimate, which misses most of the foot. A schematic run of the split with the short cell pair (l=0.5 in the cells and the replica) read a conformance of 0.583 dB, all of it at 100 uV, a ripple of 0.195 dB and a foot at -71.3 dBV, so the short pair's gain does not bring the foot back. The step at 0.33 V is 4.6 % lower at tt on ``out_filter_dc`` and 6.6 % lower at ff_hot_lv_res_high on ``fwr_law``, which would put the lowest corner of ``detector_step`` near 70 mV against its 72.7 mV (scaled, not run). At the taps' limited swing of 0.52 V the step stays within 1 % at tt. The split adds no tail current, 13 fF a side on each tap and about 3 mV of rest level at out.

   Other sizes of the wide half read as follows in the estimate at tt. With w=2 units, resistors of l=30 and l=80 give 0.130 and 0.234 dB. With w=6 units, l=20, 40 and 80 give 0.223, 0.126 and 0.227 dB for 90 to 99 fF a side. With w=1 units and l=40 it gives 0.123 dB, and 0.164 dB at ff_hot_lv_res_high, for 61.7 and 60.5 fF, at 1.8 dB less signal current at 100 uV. Wide halves in strong inversion (w=1 l=2, w=0.5 l=4 and w=0.42 l=8) read 0.17 to 0.31 dB for 91 to 122 fF. One rectifier degenerated on all seven units reads 0.37 to 0.41 dB for l=10 to 40, so a wider transition of a single rectifier does not flatten the sum.

   The split has not been run at ff_hot_lv_res_high on the schematic, with mismatch, or drawn and extracted, and the chain's other rows were not run with it. The foot must be understood before the split is taken.

The foot
   The foot is a tilt of the narrow line and not a fault at the bottom of the chain. Between 300 uV and 30 mV the summed detector current of the law bench grows faster than in ``make law-shape``. Against the estimate it goes from 0.975 at 300 uV to 1.003 at 30 mV, while at 100 uV the two agree within 3 % (tt, drawn stage extracted, no mismatch). A line that is 2.5 % too steep sits about 0.7 dB under the law at 100 uV, because 100 uV lies 30 dB below the middle of the narrow range.

   The excess slope comes from the taps that drive a next cell. At small signal, most of a cell's pole is the next pair's gate capacitance, 2.37 pF a side at 10.7 MHz. That capacitance falls away once the next pair switches, so a limited tap keeps growing and squaring up for about 30 dB after it limits. At 30 mV in, t4 carries 638 mV peak at the carrier with 28.9 % third harmonic, against 608 mV and 23.7 % in the estimate, whose fixed pole stops the growth. A two-stage testbench shows the same thing. With the real next stage as load, the limited output reaches 628 mV peak, and with a linear 2.37 pF a side it reaches 608 mV. t5 drives no next pair and agrees with the estimate (651 against 646 mV). The detectors follow their taps, so each keeps adding current after its tap limits. The law then climbs faster in the middle of its range than at the bottom, where det5 and det4 carry the reading.

   The table splits the error at 100 uV against the narrow line. Transistor rows are runs of a scratch copy of the law bench (0 V sources in each detector's iout, tap waveforms written out), at tt and ff_hot_lv_res_high with the drawn stage extracted and no mismatch. Estimate rows run the blocks of ``make law-shape`` at the same corner through ``model/law_shape.py``.

   .. list-table::
      :header-rows: 1

      * - error at 100 uV
        - tt
        - ff_hot_lv_res_high
      * - estimate
        - 0.126 dB
        - 0.299 dB
      * - estimate with t4 from the law bench
        - 0.417 dB
        - 0.595 dB
      * - the detectors' own laws on all six taps of the law bench
        - 0.507 dB
        - 0.696 dB
      * - the detectors' measured currents through the filter's law
        - 0.748 dB
        - 0.972 dB
      * - law bench, scratch copy
        - 0.722 dB (foot -76.4 dBV)
        - 0.948 dB (foot -76.1 dBV)

   The taps' waveforms account for about two thirds of the gap, and t4 alone for most of that. The remaining 0.24 dB at tt is in det4 and det3. In the chain, det4's current runs 2 % low at 100 uV and 1 % high from 10 mV up, against its own law on its own tap. Part of it is the rest current, which falls by 7 to 24 nA a detector as isum moves with the summed current. With isum held at its rest voltage the error at 100 uV falls by 0.06 dB. A lone detector driven by a squared wave gives up to 0.8 % more than its DC law, and the last 0.1 dB or so is not placed.

   The suspects at the bottom of the chain move the foot little. The following are law bench runs at tt against 0.722 dB and -76.4 dBV.

   .. list-table::
      :header-rows: 1

      * - change
        - error at 100 uV
        - foot
      * - every level held three times as long
        - 0.724 dB
        - -76.4 dBV
      * - offset loop held at its rest correction
        - 0.626 dB
        - -77.8 dBV
      * - isum held at its rest voltage
        - 0.661 dB
        - -77.0 dBV
      * - a sixth stage on t5, its detector off isum
        - 0.544 dB
        - -78.3 dBV

   det0 and t0 add less than 0.01 dB. The loop's held run removes its lift at t1, which the estimate already holds (0.09 dB). A lone detector reads the same at 1 MHz as at 10.7 MHz within 0.1 %, and 10 mV of common mode at twice the carrier moves it by 3 nA or less.

   The split rectifier raises the foot for the same reason. Its wide half is still in its transition at the taps' limited swing, so it turns the late growth of the taps into current. Take the idealized split law (today's law on four sevenths beside three sevenths at 2.0 or 2.3 times the input) on the law bench's own taps at tt. The error at 100 uV is then 0.78 dB and the foot -74.6 and -72.9 dBV, against 0.30 and 0.26 dB on the estimate's taps. This is an estimate, not a run of the split.

   Two fixes can be tried. The first is in the estimate. The fixed pole of cells 1 to 4 is replaced by a table of the loaded tap against input level, read from a two-stage testbench, so that the law's shape can be designed with the foot in it. The second is in the cell. The collapsing gate capacitance is made a smaller share of the pole, for example by the short pair (l=0.5, half the gate area) with a linear capacitor on each tap that restores today's pole and noise bandwidth. The second is built (see Linear tap loads), and the first has not been run. The sixth stage on t5 lowers the foot, but it costs a cell's current, which the power row cannot take.

Linear tap loads
   The cell pair is w=360 l=0.5, in the cells and in the replica. Each tap carries an nfet_01v8 gate of w=20 l=5 to vss, which the taps' common mode holds in strong inversion (1.34 V at ff_hot_lv_res_high, the lowest of the corners run). The short pair halves the part of each tap's load that falls away when the next pair switches, and the linear gate takes its place, so the cell pole stays near its former value (34.3 MHz at tt against 32.5 MHz). t5 drives no next pair, so it is loaded by a copy of the cell pair with its drains on vdd and a tail of w=5 l=2 (about 22 uA). The law moved by 0.01 dB or less with that tail at 9, 22 and 66 uA, and with 66 and 265 uA on the l=1 pair, so only its gate matters. The tap load is a gate and not a MIM capacitor because its corner then follows the pair's own gate. A MIM capacitor of 20 x 20 um gives nearly the same pole at tt (33.9 MHz), but it reads 43.6 against 42.8 uV of input noise and 0.334 against 0.320 dB of conformance at ff_hot_lv_res_high.

   The table compares the circuit of d30aa22 with the one before it (180d821). Each figure is a single schematic run without mismatch, and both circuits were run in the same series. The power is the larger of the two levels of the ``power`` bench.

   .. list-table::
      :header-rows: 1

      * - figure (tt / ff_hot / ff_hot_lv_res_high / ss_cold)
        - before
        - linear tap loads
      * - conformance (``law``)
        - 0.452 / 0.527 / 0.559 / 0.434 dB
        - 0.369 / 0.375 / 0.320 / 0.376 dB
      * - ripple, against the 300 uV to 30 mV line
        - 0.361 / 0.367 / 0.358 / 0.318 dB
        - 0.299 / 0.305 / 0.292 / 0.282 dB
      * - error at 100 uV
        - 0.366 / 0.527 / 0.559 / 0.140 dB
        - 0.112 / 0.291 / 0.253 / -0.126 dB
      * - foot
        - -77.0 / -76.9 / -76.8 / -78.5 dBV
        - -80.0 / -78.9 / -79.5 / -80.0 dBV
      * - cell pole (``lim_cell_ac``)
        - 32.5 / 37.3 / 28.0 / 28.7 MHz
        - 34.3 / 39.2 / 29.5 / 30.5 MHz
      * - gain to t5 at the carrier, noise bandwidth (``nbw``)
        - 68.45 / 68.51 / 67.83 / 68.32 dB, 24.6 / 25.1 / 26.0 / 25.0 MHz
        - 68.86 / 69.01 / 68.09 / 68.68 dB, 24.6 / 24.8 / 26.3 / 25.3 MHz
      * - input noise (``input_noise``)
        - 38.1 / 41.7 / 44.7 / 33.8 uV
        - 36.3 / 39.1 / 42.8 / 32.9 uV
      * - cell headroom (``lim_cell_limit``)
        - 0.215 / 0.107 / 0.067 / 0.329 V
        - 0.245 / 0.147 / 0.093 / 0.351 V
      * - offset loop and servo phase margin (``loop``, ``servo``), tt / ff_hot / ss_cold
        - 71.1 / 65.6 / 76.4 deg, 81.9 / 86.9 / 73.0 deg
        - 71.3 / 66.0 / 76.5 deg, 79.5 / 85.4 / 70.1 deg
      * - power at tt (``power``)
        - 3.40 mW
        - 3.32 mW

   A foot of -80.0 dBV means that the error at 100 uV is already under 0.25 dB, so the figure reads the bottom of the range. At ss_hot_res_high the input noise is 42.7 against 44.7 uV, and the cell headroom is 0.119 V. Over all seven corners the least headroom is 0.093 V, at ff_hot_lv_res_high. At tt the ``func``, ``step`` and ``ripple`` benches read 107.4 mV a decade, 0.60 us and 0.030 dB (106.5 mV, 0.60 us and 0.030 dB before).

   The foot falls by 3.0, 2.0 and 2.6 dB at tt, ff_hot and ff_hot_lv_res_high, and at tt and ss_cold it reaches the bottom of the range. Most of what is left at ff_hot sits in the lowest 4 dB of the range. There the error against the narrow line is 0.39 dB at 100 uV and 0.13 dB at 126 uV. The ripple is still set by the rectifier's own law.

   The candidates below are scratch copies of the circuit of 180d821, each run on the schematic at tt without mismatch. The input noise at ff_hot_lv_res_high is given because that corner limits how much capacitance the taps can carry.

   .. list-table::
      :header-rows: 1

      * - candidate
        - conformance, ripple, error at 100 uV, foot
        - cell pole, gain to t5
        - input noise at tt, at ff_hot_lv_res_high
        - power
      * - before
        - 0.452, 0.361, 0.366 dB, -77.0 dBV
        - 32.5 MHz, 68.45 dB
        - 38.1, 44.7 uV
        - 3.40 mW
      * - copy of the pair on t5 (tail of 66 uA)
        - 0.396, 0.315, 0.288 dB, -78.7 dBV
        - 32.5 MHz, 67.92 dB
        - 38.6 uV, not run
        - 3.51 mW
      * - short pair, MIM of 16 x 16 um on each tap
        - 0.424, 0.312, 0.185 dB, -69.9 dBV
        - 38.3 MHz, 69.62 dB
        - 35.7 uV, not run
        - 3.29 mW
      * - short pair, MIM of 12 x 12 um on each tap
        - 0.438, 0.331, 0.219 dB, -69.8 dBV
        - 42.6 MHz, 70.02 dB
        - 35.6 uV, not run
        - 3.29 mW
      * - both, MIM of 16 x 16 um
        - 0.391, 0.293, 0.143 dB, -79.0 dBV
        - 38.3 MHz, 69.34 dB
        - 35.8, 41.9 uV
        - 3.40 mW
      * - both, MIM of 20 x 20 um
        - 0.367, 0.300, 0.114 dB, -80.0 dBV
        - 33.9 MHz, 68.77 dB
        - 36.4, 43.7 uV
        - 3.40 mW
      * - both, MIM of 24 x 24 um
        - 0.332, 0.299, 0.108 dB, -80.0 dBV
        - 29.7 MHz, not run
        - not run, 46.5 uV
        - not run
      * - both, nfet gate of w=20 l=5 (taken, tail of 22 uA)
        - 0.369, 0.299, 0.112 dB, -80.0 dBV
        - 34.3 MHz, 68.86 dB
        - 36.3, 42.8 uV
        - 3.32 mW

   The short pair alone reads its foot at -69.9 dBV only because the hump of the ripple near -72 dBV joins the run from 100 uV, as in Candidates. The copy on t5 lowers the error at 100 uV by 0.08 dB, the short pair with a MIM of 16 x 16 um by 0.18 dB, and both together by 0.22 dB. More linear capacitance lowers the foot further, but the input noise at ff_hot_lv_res_high then rises past its former 44.7 uV (45.0 uV with a MIM of 22 x 22 um). A tap gate of w=26 l=5 (31.3 MHz at tt) holds the conformance to 0.347, 0.348 and 0.347 dB at tt, ff_hot and ff_hot_lv_res_high, with the foot at -80.0, -79.2 and -79.5 dBV, but its input noise is 44.2 uV at ff_hot_lv_res_high and at ss_hot_res_high. At w=28 it reaches 44.7 uV. Shorter pairs with a MIM load for a pole near 35.5 MHz read 0.354 dB (l=0.35) and 0.343 dB (l=0.25) of conformance at tt, but the cell gain spread grows with them (see below).

   Mismatch was run at tt with seed 1, on the schematic. Over eight samples the ``servo`` bench reads a cell gain of 5.118 to 5.494 (sigma 0.121), against 5.159 to 5.426 (sigma 0.089) with the l=1 pair, because the replica's pairs have half the area. Pairs of l=0.35 and l=0.25 read sigma 0.147 and 0.182. The no-signal reading of ``floor`` is 14.0 to 22.8 uV over eight samples (16.7 to 23.5 uV before). Over three samples the law reads 0.345 to 0.404 dB at tt and 0.386 to 0.410 dB at ff_hot, against 0.373 to 0.475 and 0.368 to 0.673 dB, and the foot is -80.0 dBV at tt and -80.0 to -79.3 dBV at ff_hot in every sample. The wider gain spread is the cost of this change, and ``cell_gain`` must be run with its own seeds before the drawn stage follows.

   The drawn stage still has the l=1 pair and no tap loads, so nothing in this section was run on the extracted stage. With the pair at l=0.5 the generator in layout/stage.py stops because the stubs of outn and outp cross in the pair's rows, so the pair rows must be rewired. The two tap gates (w=20 l=5) need a place near the loads. The extracted taps carry about 50 fF more than the schematic (see Wiring capacitance of the outputs), which lowers the pole by about 2 % at tt (estimated, not run).

Split rectifier on the linear tap loads
   The split rectifier was run on the circuit of d30aa22 with scratch copies of ``fwr`` and the schematic without mismatch. 4:3 is the split of Split rectifier (four tail units to today's pairs, three to the degenerated wide pairs with l=40 source resistors), and 5:2 moves one unit back to today's pairs.

   .. list-table::
      :header-rows: 1

      * - conformance, ripple, foot
        - tt
        - ff_hot
        - ff_hot_lv_res_high
        - ss_cold
      * - no split
        - 0.369, 0.299 dB, -80.0 dBV
        - 0.375, 0.305 dB, -78.9 dBV
        - 0.320, 0.292 dB, -79.5 dBV
        - 0.376, 0.282 dB, -80.0 dBV
      * - split 4:3
        - 0.407, 0.109 dB, -74.4 dBV
        - 0.537, 0.141 dB, -74.2 dBV
        - 0.453, 0.092 dB, -75.9 dBV
        - not run
      * - split 5:2
        - 0.300, 0.197 dB, -78.3 dBV
        - 0.458, 0.239 dB, -77.1 dBV
        - 0.406, 0.222 dB, -78.0 dBV
        - 0.276, 0.174 dB, -80.0 dBV

   The split 5:2 holds the conformance to 0.35 dB at tt and 0.50 dB at the hot corners, and the ripple to 0.25 dB at all four, but at tt and the hot corners its foot is only 0.2 to 1.3 dB lower than before the linear tap loads, and the error at 100 uV is 0.30, 0.46 and 0.41 dB. A likely cause is that the wide halves' own law ends about half a stage spacing higher, with no tap after t5 to carry it further down. This was not tested. Its input noise at ff_hot_lv_res_high is 42.9 uV. On the circuit with the MIM of 20 x 20 um, other wide halves trade the same way at tt: 5:2 with l=30 resistors reads 0.235 dB of ripple and a foot at -78.7 dBV, and 6:1 with l=40 reads 0.291 dB and -79.6 dBV. The split stays out of ``fwr``.

The drawn stage with linear tap loads
   The stage was drawn again with the pair at l=0.5 and a row of four w=5 l=5 gate fingers a tap between the pair and the loads (95.4 x 154.9 um, 14840 um2, DRC and LVS clean, ``signoff/stage.toml``). The law bench with the drawn stage extracted and no mismatch (``signoff sim``, one run a corner) reads as follows. The figures before are those of the stage of one long tail unit with the l=1 pair.

   .. list-table::
      :header-rows: 1

      * - conformance, ripple, error at 100 uV, foot
        - tt
        - ff_hot
        - ff_hot_lv_res_high
      * - before
        - 0.534, 0.356 dB, 0.534 dB, -76.5 dBV
        - 0.649 dB, ripple and foot not run
        - 0.737, 0.346 dB, 0.737 dB, -76.0 dBV
      * - tap gates of w=20 l=5
        - 0.371, 0.293, 0.271 dB, -78.8 dBV
        - 0.458, 0.315, 0.458 dB, -78.0 dBV
        - 0.487, 0.293, 0.487 dB, -78.0 dBV
      * - tap gates of w=26 l=5 (redrawn in a scratch copy)
        - 0.345, 0.284, 0.285 dB, -79.0 dBV
        - 0.473, 0.313, 0.473 dB, -78.0 dBV
        - 0.516, 0.275, 0.516 dB, -77.8 dBV

   The extraction costs more at ff_hot_lv_res_high than on the schematic (0.487 against 0.320 dB), because the taps' wiring (about 97 fF a side) lowers the pole where the gain to t5 is least. A larger tap gate helps tt and hurts the hot corner by about the same amount, so no size meets 0.35 dB at tt and 0.50 dB at ff_hot_lv_res_high together. The w=20 gate is kept, because the bottom of the range misses first at 85 C and its input noise is lower. The foot is 2.3 dB lower at tt and 2.0 dB lower at ff_hot_lv_res_high, short of the 3 dB aimed at, and the ripple stays near 0.3 dB, which only another rectifier law moves (see Split rectifier on the linear tap loads).

Resistor copies with m
   A first probe of the split drew the wide half's four source resistors as one res_high_po instance with ``m=4``, and its rest current rose to 3.98 uA against 2.83 uA. The multiplier did not put the kit's resistor subcircuit in parallel, so every resistor bank is drawn as separate instances, as in ip/.
