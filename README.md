# weyr-logamp

weyr-logamp is a received-signal-strength indicator for the 10.7 MHz IF strip of a radio receiver, on SKY130 at 1.8 V. It is a successive-detection logarithmic amplifier whose output reads the input level linearly in dB over 60 dB from 100 uV rms, with offsets untrimmed. Five identical limiting cells amplify the IF signal, and six full-wave rectifiers (one on the input, one after each cell) sum their currents on one wire. The rectifiers are cross-coupled unbalanced pairs with a square law at small input, so they have no dead zone. A gm-C loop nulls the chain's offset at the last tap, and a replica servo holds every cell's gain to a resistor ratio. The summed current is folded into an RC filter and read out by a source follower into the ADC's 10 pF sampling capacitor. The rectifiers' tail current is V_REF/R_U, set by a zero-TC MOS voltage across units of the filter's own resistor, so the slope does not follow the resistor corner.

```
            Cc  +------+   +------+   +------+   +------+   +------+
 inp/inn --||-+-| cell1|-t1| cell2|-t2| cell3|-t3| cell4|-t4| cell5|-t5--+
 (1 kohm)     | +------+ | +------+ | +------+ | +------+ | +------+  |  |
  Rb to vcm   |   ^corr  |          |          |          |           |  |
            det0  |     det1       det2       det3       det4        det5 |
              |   +------------------ offset_loop <-----------------------+
              +-----+----------+----------+----------+----------+----+
                    isum (one wire) -> out_filter -> out (10 pF ADC)
 ibias (10 uA from the bench) -> bias: replica gain servo, mirrors, vcm
```

The circuit is hand-written SPICE using only nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1. The first stage (a limiting cell with its rectifier) is drawn and signed off alone on its extracted netlist (see Layout). Every figure in the results below comes from the schematic.

## Ports

| port | direction | description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground |
| inp, inn | input | differential IF input, AC coupled on chip (10.4 pF a side, 1 Mohm to vcm) |
| ibias | input | 10 uA sunk from vdd |
| out | output | reading, about 0.28 V with no signal at tt, rising about 6 mV/dB, for a 10 pF load |

## Results

All figures come from the `signoff run signoff/rssi.toml` that `.ci/run` made on a clean clone on 2026-12-20, on the schematic, at the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high resistors and capacitors) and ff_hot (1.98 V, 85 C, low resistors and capacitors). Rows with samples draw fixed-seed mismatch at each of their corners. The worst value over corners and samples is given. The model rows are not measured because the model is not built yet.

| row | limit | worst | where | status |
|---|---|---|---|---|
| least rise a decade, 100 uV to 100 mV (function) | >= 96 mV | 98.2 mV | ff_hot | met |
| log conformance, 100 uV to 100 mV | <= 1.0 dB | 0.97 dB | ff_hot, sample 3 | met |
| log conformance, 300 uV to 30 mV (stretch) | <= 0.5 dB | 0.35 dB | ss_cold, sample 3 | met |
| slope | 4.8 to 7.2 mV/dB | 5.14 to 5.70 mV/dB | ff_hot to tt | met |
| intercept (reported) | | -148.1 to -140.1 dBV | | |
| no-signal reading from offsets (8 samples) | <= 50 uV | 42.5 uV | ff_hot, sample 4 | met |
| no-signal reading, model with noise | <= 50 uV | | | not built |
| input noise of the first stage at 10.7 MHz | <= 8 nV/rtHz | 6.82 nV/rtHz | ff_hot | met |
| noise bandwidth to the last tap | <= 30 MHz | 26.8 MHz | ff_hot | met |
| settling after a 40 dB step | <= 2 us | 0.73 us | ss_cold | met |
| ripple at 100 mV rms | <= 0.5 dB | 0.030 dB | ff_hot | met |
| offset loop phase margin | >= 60 deg | 66.3 deg | ff_hot | met |
| high-pass corner | <= 1 MHz | 0.337 MHz | ff_hot | met |
| gain servo phase margin | >= 60 deg | 72.6 deg | ss_cold | met |
| power at tt | <= 3.6 mW | 2.39 mW | tt, 100 mV rms | met |
| model conformance and agreement | <= 1.0 dB, <= 0.5 dB | | | not built |

The configuration also holds the project's own rows, which come from the review of the plan (doc/design_review.rst). From the same run:

| row | bound | worst |
|---|---|---|
| cell gain of a servo-biased cell, 8 samples at tt | 4.365 to 4.635 | 4.426 to 4.633 |
| cell gain after a 1 us and a 100 us vdd ramp | 4.365 to 4.635 | 4.530 to 4.592 |
| settling after a step down that follows a lasting strong signal | <= 2 us | 0.64 us |
| least out, no signal to a 1 V rms overload | >= 0.2 V | 0.303 V |
| least vdd - out, no signal to a 1 V rms overload | >= 0.2 V | 0.878 V |
| least V_DS - V_dsat of the limited cells | >= 0 V | 0.168 V |
| least V_DS - V_dsat of the rectifier at 0.33 V peak | >= 0 V | 0.355 V |
| least V_SD - V_dsat of the fold output, all detectors saturated | >= 0 V | 0.082 V |
| correction current span of the offset loop | >= 52 uA | 54.7 uA |
| law error at 100 uV (reported) | | -0.15 to 0.97 dB |
| input noise over the chain's bandwidth, source included (reported) | | 40.4 to 51.1 uV |
| share of the input bias resistors (reported) | | 7.0 to 10.7 uV |

Every unmet figure, and every part not built yet, is listed in `signoff/pending`, which CI prints.

![law at tt](doc/plots/law_tt.png)

The plot comes from `make`: the law bench at tt with no mismatch, on the schematic. Its conformance is 0.73 dB, set by the bottom of the range, where the last rectifier's half-scale (108 mV rms against the plan's 80 mV) puts 100 uV close to the knee of the law.

## Set-up and use

Two commands do all the set-up on a fresh machine of this project's kind:

| command | what it does |
|---|---|
| `make` | makes a Python environment in build/venv, simulates the law at tt and writes doc/plots/law_tt.png (reading and conformance error against input level) |
| `make test` | runs the measurement tests (pytest) and `signoff run signoff/rssi.toml`, whole |

The project needs the `signoff` sign-off tool, ngspice and the sky130A PDK under `$PDK_ROOT`, which the machine image provides. `signoff` builds nothing. It runs the benches at each corner and holds each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

While designing, one bench at one corner is run with `signoff sim signoff/rssi.toml BENCH --corner tt`. `make crossings` runs each block's shortest bench at the crossings of the specification's ranges (slow transistors with low resistors, fast ones with high resistors, fast and hot at 1.62 V), outside CI. Its last results are in doc/crossings.rst.

## Benches

Every bench is a plain ngspice deck under benches/. Signals come from a 1 kohm differential source (500 ohm a side) at 10.7 MHz, with the level given as the source's EMF in V rms. IBIAS is 10 uA and out is loaded with 10 pF. The reading is out averaged over eight whole periods of the carrier after 2.25 us. Scripts in measure/ turn the printed points into figures, and tests/ checks them on known answers.

| bench | figures | runs | seconds a run |
|---|---|---|---|
| func | min_decade_mv, out_low_v, out_top_margin_v | 3 | 72 to 85 |
| law | conf_db, slope_mv_db, intercept_dbv, conf_narrow_db, err_100u_db | 9 | 416 to 493 |
| floor | floor_uv | 24 | 82 to 97 |
| noise | en_nv | 3 | 1 |
| nbw | nbw_mhz, gain_10m7_db | 3 | 6 to 8 |
| step | settle_us | 3 | 96 to 123 |
| recovery | settle_us | 9 | 97 to 99 |
| ripple | ripple_db | 3 | 79 to 97 |
| loop | pm_deg, fhp_mhz | 3 | 4 to 7 |
| servo | pm_deg, cell_gain | 11 | 2 |
| power | power_mw | 1 | 19 |
| input_noise | input_noise_uv, rb_share_uv | 3 | 7 to 10 |
| startup, lim_cell_ac, lim_cell_limit, fwr_law, out_filter_dc, out_filter_ac, offset_loop_gm, reference | block figures | 3 each | 1 to 5 |

The seconds are wall time for one run inside the whole sign-off run with eight jobs at once, one ngspice thread each. Alone, one law run takes 200 s of CPU at tt and 217 s at ss_cold. The whole `signoff run` took 15 to 17 minutes on 8 cores.

## Layout

`make layout` runs layout/stage.py, which has Magic's own generators draw the load resistors and MIM caps into build/layout/units, draws the transistor rows as plain shapes, wires them, and writes build/layout/stage.gds. `make layout-plot` writes doc/plots/stage_layout.png. Every device size is a constant at the top of the script.

| part | arrangement |
|---|---|
| input pair | rows of two-finger units, ABBA in one row and BAAB in the next, a shorted dummy at each row end |
| rectifier pairs | one row, the eight big units around the two small ones, mirror-symmetric, shorted dummies at the ends |
| rectifier tails | one row of fourteen w=1 units, the two tails interleaved |
| loads | two series segments a load, ABBA, between dummy resistors |
| wiring | metal2 tracks beside each row, one metal3 column a net at the left, ports labelled on metal3 |
| substrate | guard ring on vss and a tap row under every transistor row |

`signoff run signoff/stage.toml` checks Magic and KLayout DRC, LVS, the extraction, the row `noise` on the extracted stage (benches/stage_noise.sp, biased from the bench with the servo's tail current at each corner) and the planted layout fault. On the drawn stage at present sizes it passes: 89.2 x 121.3 um, 287 fF of extracted wiring, and 6.40, 5.67 and 6.80 nV/rtHz at tt, ss_cold and ff_hot. The run takes about 10 s.

![first stage](doc/plots/stage_layout.png)

## Repository

| folder | contents |
|---|---|
| ip/ | one subcircuit a file: lim_cell, fwr, stage, offset_loop, out_filter, bias, rssi |
| layout/ | the first stage's layout script and its plot |
| benches/ | ngspice testbenches |
| measure/ | measurement scripts that the benches' post steps run |
| signoff/ | sign-off configuration, the locked limits, and the list of open items |
| tests/ | tests of the measurement scripts, and planted faults in tests/faults/ |
| sweeps/ | configurations run outside CI by make targets |
| doc/ | design review table, design notes, crossing results, plots |
