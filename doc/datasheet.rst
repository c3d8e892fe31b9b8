weyr-logamp datasheet
=====================

weyr-logamp is a received-signal-strength indicator for a 10.7 MHz IF strip, built on SKY130 for a 1.8 V supply. It is a successive-detection logarithmic amplifier. Its output voltage rises linearly with the input level in dB over 60 dB from 100 uV rms, with offsets untrimmed, and drives the 10 pF sampling capacitor of an ADC. The circuit uses only nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1 devices and needs no trimming, clock or logic.

Five identical limiting cells amplify the input. Six full-wave rectifiers, one on the coupled input and one after each cell, sum their output currents on one wire (``isum``). A gm-C loop nulls the chain's offset at the last tap. A replica servo holds the gain of every cell to the ratio of two resistor strings, and a slope reference sets the rectifiers' currents so that the slope follows no resistor corner. The summed current is folded into a two-pole RC filter and buffered by a source follower.

Block diagram
-------------

::

               Cc  +------+   +------+   +------+   +------+   +------+
    inp/inn --||-+-| cell1|-t1| cell2|-t2| cell3|-t3| cell4|-t4| cell5|-t5--+
    (1 kohm)     | +------+ | +------+ | +------+ | +------+ | +------+  |  |
     Rb to vcm   |   ^corr  |          |          |          |           |  |
               det0  |     det1       det2       det3       det4        det5 |
                 |   +------------------ offset_loop <-----------------------+
                 +-----+----------+----------+----------+----------+----+
                       isum (one wire) -> out_filter -> out (10 pF ADC)
    ibias (10 uA) -> bias: replica gain servo, slope reference, mirrors, vcm

A cell and the rectifier on its output form a ``stage``, the unit that is drawn. The top level is the subcircuit ``rssi`` in ip/rssi.spice.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - direction
     - description
   * - vdd
     - supply
     - 1.62 to 1.98 V
   * - vss
     - supply
     - ground
   * - inp, inn
     - input
     - differential IF input, AC coupled on chip by 10.4 pF a side and biased through 3 Mohm a side to ``vcm``
   * - ibias
     - input
     - bias current, 10 uA sunk from vdd by this pin
   * - out
     - output
     - reading, about 0.28 V with no signal at tt, rising by the slope below, for a 10 pF load

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - condition
     - value
     - note
   * - supply vdd
     - 1.62 to 1.98 V
     -
   * - temperature
     - -40 to 85 C
     -
   * - IBIAS
     - 10 uA
     - sunk from vdd into ``ibias``
   * - source
     - 1 kohm differential
     - 500 ohm a side, AC coupled on chip
   * - carrier
     - 10.7 MHz
     - level given as the source EMF in V rms, differential
   * - load on out
     - 10 pF
     - ADC sampling capacitor

IBIAS sets the bias block's mirrors, the offset loop's currents and the follower's current, but neither the cell gain nor the slope to first order. The cell gain is the ratio of two lengths of one resistor string that carries a detector-tail unit's current, so IBIAS does not move it. The slope is set by V_REF, the gate-source voltage of a diode-connected nfet_01v8 near its zero-TC density, and that diode is fed by a 5 uA copy of IBIAS. Near this density V_GS moves about 0.19 V for each factor of e in current, so an IBIAS error of 5 % moves V_REF, and with it the slope, by about 1 %. The servo's tail current is capped by a copy of IBIAS a little above its need at ff_hot, so an IBIAS well below 10 uA starves the cells at the fast, hot corners and lowers the gain and the range. No bench runs the chain at another IBIAS, and these statements come from the circuit's equations.

Electrical characteristics
--------------------------

The table holds the figures of the sign-off run named below, at seven corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high resistors and capacitors), ff_hot (1.98 V, 85 C, low resistors and capacitors), ss_cold_res_low (ss, 1.62 V, -40 C, low resistors and capacitors), ff_hot_lv_res_high (ff, 1.62 V, 85 C, high resistors and capacitors), ss_hot_res_high (ss, 1.62 V, 85 C, high resistors and capacitors) and ff_cold_res_low (ff, 1.98 V, -40 C, low resistors and capacitors). Min and max are taken over every corner and mismatch sample of the row. Typical is the value at tt, or the mean of its samples where the row draws mismatch. The column netlist says what was simulated. "chain, stage extracted" is the whole IP with the drawn stage's extraction (capacitance only) in all five stages and the other blocks as schematics, "stage extracted" is the extracted stage with the bias block as schematic, "schematic" is a block bench on schematics, and "model" is the Python model of the chain. |table source|

.. include:: plots/characteristics.rst

Reading against input level
---------------------------

.. figure:: plots/law_corners.png

   Reading (top) and its error against each run's own least-squares line from 100 uV to 100 mV rms (bottom). The dashed lines are the specification's 1 dB. |law source|

.. figure:: plots/slope_temperature.png

   Slope of each law run's best-fit line against the corner's temperature. Filled markers are the locked corners, open ones the two crossings. The dashed lines are the specification's 4.8 and 7.2 mV/dB. |slope source|

Theory of the law
-----------------

Successive detection
   The input and the five taps t1 to t5 each drive a rectifier. A tap's carrier amplitude is the input's times G^n, where G is the stage gain at 10.7 MHz. As the input rises, each rectifier in turn passes from its square law to full saturation, starting at t5 and moving toward the input, and every rectifier that saturates adds the same current step ΔI_D to ``isum``. The steps are one stage gain apart in input level, so the mean output grows by one step per G in dB, which is a logarithmic law.

Slope
   The rectifier's full-scale step is ΔI_D = I_T (k - 1)/(k + 1) with k = 4 and I_T the tail current of each of its two pairs. The fold carries half of the summed current into R_F, so one detector moves out by ΔI_D R_F / 2, and the slope is

   .. math::

      S = \frac{\Delta I_D \, R_F / 2}{G_{dB}} = \frac{k - 1}{k + 1} \cdot \frac{7\,V_{REF}}{46.8\,R_U} \cdot \frac{2 R_U}{2} \cdot \frac{1}{G_{dB}} = 0.090 \, \frac{V_{REF}}{G_{dB}}

   with R_F = 2 R_U and seven tail units of V_REF/(46.8 R_U) a pair. R_U cancels. With V_REF at 0.954 V one detector's step is 86 mV in this ideal form. At tt the ``out_filter_dc`` bench reads a step of 79.6 mV, and the ``nbw`` bench a gain of 68.2 dB to t5, which is 13.6 dB a stage. Their ratio, 5.8 mV/dB, lies just above the 5.41 to 5.72 mV/dB fitted to the law at tt.

Square law and no dead zone
   Each rectifier is two cross-coupled unbalanced NMOS pairs of width ratio k. The small device of one pair has its gate on ``inn``, that of the other on ``inp``, and their drains sum. Near weak inversion the summed current at a differential input v is

   .. math::

      i(v) = I_T \left[ \frac{1}{1 + k\,e^{v/nU_T}} + \frac{1}{1 + k\,e^{-v/nU_T}} \right]
           \approx \frac{2 I_T}{k + 1} + I_T \frac{k (k - 1)}{(k + 1)^3} \left(\frac{v}{n U_T}\right)^2

   The terms odd in v cancel, and the first even term is the square. The mean current of a small carrier therefore grows with its power from zero amplitude, with no threshold to cross, so there is no dead zone at weak signal. At large amplitude one pair's small device takes all of its tail and the other none, which gives the full-scale step of (k - 1)/(k + 1) I_T. The ``fwr_law`` bench reads half of that step at 94 to 122 mV rms over the corners.

Pedestal and intercept
   With no signal every rectifier passes 2 I_T/(k + 1), so the six together pass 2.4 I_T. This idle current (the pedestal) is kept, and together with the follower's V_GS replica it sets out's no-signal level of 0.25 to 0.30 V over the corners, and at least 0.22 V over 100 mismatch samples at each of ss_cold and ss_cold_res_low (row ``out_rest_mismatch``). The best-fit line meets the no-signal level at 14 to 25 uV of input over the corners and samples, which is the no-signal reading from offsets. The intercept is the input level at which the best-fit line would reach 0 V, -148.1 to -137.7 dBV over the samples of its row in the run above. It is a property of the fit and lies far under the range.

Ripple between taps
   The sum of S-shaped detector laws one stage gain apart is a line with a periodic deviation whose period is G in dB (13.5 dB). Its size is set by the width of the rectifier's transition against the tap spacing. The error plot shows it as a periodic error of a few tenths of a dB, and it leaves the narrow conformance row (300 uV to 30 mV) at 0.28 to 0.35 dB against its 0.5 dB stretch goal. The rectifier's own law, which goes from its square law to saturation over about 19 dB of input, sets most of it (doc/design_notes.rst, The law's shape). At the bottom of the range the law bends toward the pedestal, which gives the largest error, at 100 uV.

Step response and noise
-----------------------

.. figure:: plots/step_tt.png

   Out after 40 dB steps of input level at 2.5 us, up (left) and down (right). Before 2.5 us out rises from its no-signal level to the first level. |step source|

The filter's two real poles together give -90 degrees near 1.3 MHz at tt. Out settles to within 1 dB of its final value in 0.44 to 0.79 us over the corners. After a lasting strong signal, a step down settles in at most 1.23 us (rows ``settling_after_history`` and ``settling_after_history_crossings``), because the offset loop must first release the offset that the strong signal stored (see below).

.. figure:: plots/noise_tt.png

   Output noise density of the chain at t5 (differential), source and bias resistors included, chain at rest. |noise source|

The density at t5 has a broad peak near 0.5 MHz, just above the offset loop's corner, stays within a factor of two up to 10 MHz and falls steeply above the cells' poles. Referred to the 10.7 MHz gain it integrates to 37.1 uV at tt.

Offset loop
-----------

An OTA senses t5, degenerated so that it stays linear over the limited swing, and integrates into an nfet gate capacitor. Its output drives a degenerated correction pair whose drain currents flow into cell 1's output nodes, so the loop corrects the offsets of cells 1 to 5 and leaves the input's coupling alone. The correction pair's reference reaches it through a filter of about 2 kHz to vss, which keeps supply ripple out of t1 (row ``supply_rejection``). The loop turns the chain into a high-pass whose corner is the loop's crossing,

.. math::

   f_{HP} \approx \frac{A^4 \, g_{mc} R_L \, G_m}{2 \pi C_I}

with A the cell gain, g_mc the correction pair's transconductance, R_L the cell load, G_m the OTA's and C_I the integrating gate capacitance. Because R_L = A/g_m1 at a held gain, the corner grows as A^5. A 35 fF capacitor across each OTA source resistor adds a zero near 1 MHz for margin. The run reads a corner of 0.23 to 0.40 MHz and 66.3 to 76.4 degrees of phase margin. After power-up, out reads as a strong signal until the loop's integrator has settled from where it started, so a reading taken before then is not valid. No bench times this settling. The coupling capacitors and the 3 Mohm bias resistors set a corner far under the loop's. Under a strong signal the loop balances the OTA's own offset through the duty cycle of the limited t5, and stores an input offset that a later step down must remove. The stored offset stays under the signal's peak, so t5 is never pinned and the loop recovers within the settling row.

Gain servo
----------

A replica cell, written finger for finger as the drawn cell pair and tail at a full cell current, is driven by an input of I_x R_a. I_x is one detector-tail unit (V_REF over 46.8 units of R_F's resistor), so the input does not follow the resistor corner. It runs from the replica's output op down one string of resistor units (res_high_po_2p85, l=26): 14 units to the pair's gate gp, R_a of 7 units to the other gate gn (about 22 mV), and 14.75 more to the compared node. The gates then sit at the output common mode, as the cells' gates do. An OTA compares that node, op less I_x R_b with R_b = 35.75 units, with the replica's other output and moves the replica's tail until the two match, so the replica's chord gain at 22 mV is

.. math::

   \frac{R_b}{R_a} = \frac{35.75}{7} = 5.107

and the cells' small-signal gain, above the chord gain by the pair's compression at 22 mV, is 5.2. The cells' tails copy the replica's tail gate through an RC filter that keeps the cells' kick at twice the carrier out of the replica. The replica's loads are the cells' at four times the area, and the OTA's pair is w=80 l=10, so the gain spreads by about 1.2 % sigma. A capacitor across the replica's gates holds their difference while the supply ramps. The servo's tail current is capped by a copy of IBIAS, so that the servo has no second stable state with its tail gate at the rail, and the ``startup`` bench reads the same gain after 1 us and 100 us supply ramps. Its figures over the corners and samples are in the table of characteristics (rows ``cell_gain``, ``cell_gain_hot``, ``cell_gain_spread``, ``startup_fast``, ``startup_slow`` and ``servo_phase_margin``).

Slope reference
---------------

An error amplifier forces V_REF, the V_GS of a diode-connected nfet_01v8 (w=2 l=8) fed 5 uA, across 15.6 units of R_F's own resistor unit R_U through a PMOS pass device. A copy of twice the pass current feeds six tail units, so one unit carries V_REF/(46.8 R_U). Every rectifier tail and the pedestal take these units, so the detector step is V_REF R_F/R_U times a fixed ratio and the resistor's corner and temperature coefficient cancel. Every device of that mirror, the six diodes and the seven units of each tail, is one w=2 l=8 unit of 16 um^2. V_REF seen by twelve tail units stays within 0.908 to 0.985 V over the seven corners, and spreads 0.919 to 0.972 V over eight mismatch samples at tt (its own row). The amplifier's compensation capacitor goes to vdd, so the pass gate follows the supply above the loop's bandwidth. The reference loop keeps at least 67 degrees of phase margin, and it starts by itself because an amplifier output at vss turns the pass device fully on.

Supply rejection
----------------

The fold and the slope reference are PMOS current sources from vdd, so their gate nodes must follow vdd. The reference's compensation capacitor and the fold's summing capacitor go to vdd, and the NMOS followers that drive both PMOS gates sit in their own p-wells, so neither gate lags the supply through body effect. What still reaches out comes from the detectors. Their tails change current with the taps' common mode, which the cells' resistor loads tie to vdd, and the summing node, which follows vdd to keep the detectors' headroom, draws current through its capacitance to vss that the fold copies into the filter. vdd reaches out at -28.5 to -31.0 dB at 10 Hz and at -22.7 to -24.6 dB at worst, between 0.3 and 1 MHz, against the -40 dB of the project's row, and 20 mV pk of 1 MHz on vdd at 1 mV rms in moves the reading by 0.30 to 0.39 dB against 0.1 dB. Both rows are listed under Known limits.

.. figure:: plots/supply_out.png

   vdd to out with no signal at each corner without mismatch. The dashed line is the project's row. |supply source|

Layout
------

.. figure:: plots/stage_layout.png

   The drawn stage (limiting cell and its rectifier), from ``make layout-plot``.

In ``signoff run signoff/stage.toml`` on commit fd0cac7 the stage measures 95.4 x 154.9 um (14840 um^2 by signoff's count) and carries 405 fF of extracted wiring. The input pair (l=0.5) is drawn as two rows of two-finger units in ABBA and BAAB order with shorted dummies, the rectifier's unbalanced pairs as one mirror-symmetric row with the small units in the middle, its two tails as two rows of seven w=2 l=8 units in crossed order, the tap loads as one row of w=5 l=5 gate fingers, four a tap in crossed order, under the loads, and the loads as two interleaved series segments a side. A guard ring on vss and a tap row under every transistor row surround the devices. The stage's configuration passes Magic and KLayout DRC, LVS and the extraction, and its noise row reads 4.76, 4.23 and 5.05 nV/rtHz at tt, ss_cold and ff_hot on the extraction. Every chain figure above uses this extraction for all five stages.

Bottom of the range under mismatch
----------------------------------

The rows of CI draw two or three mismatch samples a corner. A Monte Carlo record on pooled seeds, two seeds of 16 samples at ff_hot_lv_res_high and one at ff_hot and at ss_hot_res_high (``make montecarlo`` on commit 14af6e2, before the output filter's bank and lift mirror units were lengthened, doc/records.rst), gives the spread of the figures that set the bottom of the range. It comes from transistors with the drawn stage extracted and from the model. Its 64 law samples read a conformance of 0.26 to 0.76 dB, with sigma 0.11 to 0.13 dB at each corner, and the model agrees with the transistors within 0.11 to 0.34 dB.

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

The error at 100 uV sets the conformance, and over the record's samples it follows the no-signal reading from offsets first, then det4's step and the gain to t5, while t5's offset at rest adds nothing. At ff_hot_lv_res_high and ss_hot_res_high the no-signal reading with noise passes the specification's 50 uV but not the architecture's 45 uV budget in 14 of 64 samples on the model (up to 46.9 uV), because the chain's own noise is highest there. The servo's own bench spreads the stage's gain by 1.6 to 1.8 % sigma in the record, more than over CI's samples.

Known limits
------------

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - row
     - status
     - note
   * - shape_conformance (project row, 0.35 dB at tt without mismatch)
     - missed
     - 0.375 dB at tt, from 0.534 dB before the short cell pair with its linear tap loads. The hot corners meet their own 0.50 dB (0.416 and 0.446 dB). A larger tap load helps tt by about as much as it costs ff_hot_lv_res_high.
   * - shape_ripple (project row, 0.25 dB)
     - missed
     - 0.30 to 0.31 dB at tt, ff_hot and ff_hot_lv_res_high without mismatch. The rectifier goes from square law to saturation within about 19 dB against 14 dB a stage, and a split rectifier that flattens the ripple lifts the foot again.
   * - input_noise (project row, 42 uV)
     - missed
     - 44.1 uV at ff_hot_lv_res_high and 44.0 uV at ss_hot_res_high (46.1 uV at both before the short cell pair). With the gain held by the servo the first pair's noise follows R_L and the temperature, and meeting the row there needs about 1 mW more than the 3.6 mW power row allows. The no-signal reading with this noise stays under 50 uV.
   * - output_supply_rejection (project row, -40 dB)
     - missed
     - -22.7 to -24.6 dB at worst over the seven corners, against +6.7 to +7.5 dB at tt, ss_cold and ff_hot before the fold's and the reference's gate nodes followed vdd. The detectors' tails and the summing node's capacitance to vss set what is left (see Supply rejection).
   * - supply_ripple_reading (project row, 0.1 dB)
     - missed
     - 0.30 to 0.39 dB of reading error from 20 mV pk of 1 MHz on vdd at 1 mV rms in, against 13.0 to 14.6 dB at tt, ss_cold and ff_hot before.
   * - distance_error (stretch)
     - reported
     - 3.8 to 5.9 % at n = 2 for the model's worst reading error at the seven corners without mismatch.

The specification's no-signal row ``floor`` is judged on the model. The ``floor_noise`` row is an estimate on transistors, because ngspice's devices are silent in a transient: the chain's own noise enters as one seeded Gaussian source at the input, sized so that the noise at t5 equals the .noise integral there.

Model
-----

The Python model in model/rssi_model.py reproduces the law from block simulations of the same corner and sample, and it carries the chain's own noise through the limiters. Each cell is its DC transfer followed by one pole, which rises with the level as the next pair's gate capacitance falls away, each rectifier is its DC law corrected by its 10.7 MHz law, the offset loop holds t5's mean at its rest value, and the reading is the filter's DC transfer of the summed rectifier currents. Every parameter comes from the ``model`` or ``model_floor`` bench's own simulations of the chain, a loaded cell, lone rectifiers and the filter. The README gives the equations and the benches.

.. figure:: plots/model_law.png

   Conformance error against each curve's own line, transistors (solid) and the model without noise (dashed), for the nine runs of the ``model`` bench. |model source|

The model follows the ripple between taps and the rise at the bottom, and it follows each sample's detector steps, cell 1's gain and the loop's lift, which the sample's own chain gives. Its cells' poles rise with the level as the pairs they drive are steered, fitted to a loaded stage's own detector under a carrier, so its limited taps keep growing as the chain's do. The table sets the model beside the transistors at each corner (the CI run named above). The transistor estimate with injected noise (row ``floor_noise``) has no mismatch, and the other columns range over the samples of their rows. The model's readings from offsets at the two crossings come from the ``model_floor`` runs' logs, which no row reads.

.. list-table::
   :header-rows: 1

   * - corner
     - no-signal reading, transistors with injected noise (uV)
     - no-signal reading, model with noise (uV)
     - from offsets, transistors (uV)
     - from offsets, model (uV)
   * - tt
     - 37.6
     - 34.9 to 36.5
     - 18.1 to 21.2
     - 17.6 to 20.5
   * - ss_cold
     - 33.7
     - 30.7 to 32.4
     - 15.6 to 18.4
     - 15.1 to 17.4
   * - ff_hot
     - 40.5
     - 38.0 to 39.9
     - 20.0 to 23.5
     - 19.7 to 23.1
   * - ss_cold_res_low
     - 30.8
     - 28.0 to 29.4
     - 13.9 to 15.9
     - 13.5 to 15.4
   * - ff_hot_lv_res_high
     - 44.3
     - 42.0 to 44.1
     - 22.5 to 25.1
     - 22.5 to 25.4

.. list-table::
   :header-rows: 1

   * - corner
     - conformance, transistors (dB)
     - conformance, model without noise (dB)
     - conformance, model with noise (dB)
     - largest difference of the curves (dB)
   * - tt
     - 0.41 to 0.45
     - 0.36 to 0.47
     - 0.36 to 0.46
     - 0.14 to 0.21
   * - ss_cold
     - 0.40 to 0.52
     - 0.34 to 0.59
     - 0.34 to 0.59
     - 0.12 to 0.22
   * - ff_hot
     - 0.37 to 0.53
     - 0.41 to 0.53
     - 0.41 to 0.52
     - 0.22 to 0.25


.. include:: plots/sources.rst
