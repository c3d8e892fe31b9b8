# weyr-logamp

weyr-logamp is a received-signal-strength indicator for the 10.7 MHz IF strip of a radio receiver, on SKY130 at 1.8 V. It is a successive-detection logarithmic amplifier whose output reads the input level linearly in dB over 60 dB from 100 uV rms, with offsets untrimmed. Five identical limiting cells amplify the IF signal, and six full-wave rectifiers (one on the input, one after each cell) sum their currents on one wire. The rectifiers are cross-coupled unbalanced pairs with a square law at small input, so they have no dead zone. A gm-C loop nulls the chain's offset at the last tap, and a replica servo holds every cell's gain at 5.2, the ratio of two resistor strings. The summed current is folded into an RC filter and read out by a source follower into the ADC's 10 pF sampling capacitor. The rectifiers' tail current is V_REF/R_U, set by a zero-TC MOS voltage across units of the filter's own resistor, so the slope does not follow the resistor corner.

```
            Cc  +------+   +------+   +------+   +------+   +------+
 inp/inn --||-+-| cell1|-t1| cell2|-t2| cell3|-t3| cell4|-t4| cell5|-t5--+
 (1 kohm)     | +------+ | +------+ | +------+ | +------+ | +------+  |  |
  Rb to vcm   |   ^corr  |          |          |          |           |  |
            det0  |     det1       det2       det3       det4        det5 |
              |   +------------------ offset_loop <-----------------------+
              +-----+----------+----------+----------+----------+----+
                    isum (one wire) -> out_filter -> out (10 pF ADC)
 ibias (10 uA from the bench) -> bias: replica gain servo, slope reference, mirrors, vcm
```

The circuit is hand-written SPICE using only nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1 (the offset loop's integrator, its reference filter and the cells' tap loads are nfet_01v8 gate capacitors). A cell with the rectifier on its output forms a stage, and the stage is drawn (see Layout). Every chain simulation below uses the drawn stage's extracted netlist (capacitance only) for all five stages, and the schematics of the other blocks.

## Ports

| port | direction | description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground |
| inp, inn | input | differential IF input, AC coupled on chip (10.4 pF a side, 3 Mohm to vcm) |
| ibias | input | 10 uA sunk from vdd |
| out | output | reading, about 0.28 V with no signal at tt, rising about 5.61 mV/dB, for a 10 pF load; not valid until the offset loop has settled after power-up |

## Results

All figures come from the `signoff run signoff/rssi.toml` that `.ci/run` made on a clean clone of commit cb86214 on 2026-12-22, with the drawn stage extracted and the other blocks as schematics, at seven corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high resistors and capacitors), ff_hot (1.98 V, 85 C, low resistors and capacitors), the crossings ss_cold_res_low (ss, 1.62 V, -40 C, low resistors and capacitors) and ff_hot_lv_res_high (ff, 1.62 V, 85 C, high resistors and capacitors), and the skewed corners ss_hot_res_high (ss, 1.62 V, 85 C, high resistors and capacitors) and ff_cold_res_low (ff, 1.98 V, -40 C, low resistors and capacitors), where the slope reference's V_GS moves against the other corners. Rows that name their corners run only there. Rows with samples draw fixed-seed mismatch at each of their corners, or at tt where they name none. The worst value over corners and samples is given. Rows on the benches `model` and `model_floor` are figures of the Python model, whose parameters come from block simulations in the same runs (see Model).

| row | limit | worst | where | status |
|---|---|---|---|---|
| least rise a decade, 100 uV to 100 mV (function) | >= 96 mV | 105.6 mV | ff_hot_lv_res_high | met |
| log conformance, 100 uV to 100 mV (3 corners, 3 samples) | <= 1.0 dB | 0.53 dB | ff_hot, sample 1 | met |
| log conformance, 300 uV to 30 mV (stretch) | <= 0.5 dB | 0.35 dB | ff_hot, sample 1 | met (stretch) |
| slope (3 corners, 3 samples) | 4.8 to 7.2 mV/dB | 5.20 to 5.81 mV/dB | ss_cold to ff_hot | met |
| intercept (reported) | | -148.1 to -137.7 dBV | | |
| no-signal reading from offsets (3 corners, 8 samples) | <= 50 uV | 23.5 uV | ff_hot, sample 6 | met |
| input noise of the first stage at 10.7 MHz | <= 8 nV/rtHz | 5.63 nV/rtHz | ss_hot_res_high | met |
| noise bandwidth to the last tap | <= 30 MHz | 27.3 MHz | ff_hot_lv_res_high | met |
| settling after a 40 dB step | <= 2 us | 0.79 us | ff_hot_lv_res_high | met |
| ripple at 100 mV rms | <= 0.5 dB | 0.063 dB | ss_cold_res_low | met |
| offset loop phase margin | >= 60 deg | 66.3 deg | ff_hot | met |
| high-pass corner | <= 1 MHz | 0.400 MHz | ss_cold_res_low | met |
| gain servo phase margin | >= 60 deg | 69.6 deg | ss_cold | met |
| power at tt | <= 3.6 mW | 3.31 mW | tt, 100 mV rms | met |
| no-signal reading, model with offsets and .noise (3 corners, 8 samples) | <= 50 uV | 39.9 uV | ff_hot, sample 6 | met |
| log conformance of the model with noise and offsets (3 corners, 3 samples) | <= 1.0 dB | 0.59 dB | ss_cold, sample 3 | met |
| agreement of model and transistors on the conformance curve (3 corners, 3 samples) | <= 0.5 dB | 0.25 dB (0.12 to 0.25) | ff_hot, sample 1 | met |
| distance error at n = 2 for the model's worst error (stretch) | | 3.8 to 5.9 % | | reported |

The configuration also holds the project's own rows, which come from the design reviews (doc/design_review.rst). From the same run:

| row | bound | worst | status |
|---|---|---|---|
| no-signal reading with the chain's noise injected (floor_noise, an estimate on transistors) | <= 50 uV | 44.3 uV at ff_hot_lv_res_high (30.8 to 44.3) | met |
| input noise over the chain's bandwidth, source included | <= 42 uV | 44.1 uV at ff_hot_lv_res_high (30.9 to 44.1) | missed at ff_hot_lv_res_high and ss_hot_res_high |
| log conformance at the two crossings (2 samples) | <= 1.0 dB | 0.55 dB at ff_hot_lv_res_high, sample 1 | met |
| slope at the two crossings (2 samples) | 4.8 to 7.2 mV/dB | 5.28 to 5.65 mV/dB | met |
| no-signal reading from offsets at the two crossings (2 samples) | <= 50 uV | 25.1 uV | met |
| no-signal reading of the model with offsets and .noise at the two crossings (2 samples) | <= 50 uV | 44.1 uV at ff_hot_lv_res_high (28.0 to 44.1) | met |
| log conformance of the model with noise at tt, no mismatch (the planted fold fault's row) | <= 1.0 dB | 0.33 dB | met |
| no-signal reading of the model from offsets alone (reported, beside floor_offsets) | | 15.1 to 23.1 uV | |
| log conformance of the model without noise (reported) | | 0.34 to 0.59 dB | |
| gain of a servo-biased drawn stage, 8 samples at tt | 5.044 to 5.356 | 5.089 to 5.298 | met |
| the same, 8 samples at ff_hot and ff_hot_lv_res_high | 5.044 to 5.356 | 5.057 to 5.279 | met |
| sigma over mean of the stage's gain, 8 samples at tt, ff_hot and ff_hot_lv_res_high | <= 1.5 % | 1.27 % at ff_hot_lv_res_high (1.20 to 1.27) | met |
| cell gain after a 1 us and a 100 us vdd ramp | 5.044 to 5.356 | 5.209 to 5.267 | met |
| V_REF seen by the detectors, also after both ramps | 0.879 to 1.031 V | 0.908 V at ff_cold_res_low to 0.985 V at ss_hot_res_high | met |
| V_REF seen by twelve tail units, 8 samples at tt (reported) | | 0.919 to 0.972 V | |
| full-scale step of one detector at out | 72.7 to 85.3 mV | 76.0 to 81.0 mV | met |
| slope reference loop phase margin | >= 60 deg | 67.3 deg | met |
| largest overshoot of a step in a local loop | <= 10 % | 2.0 % at ss_cold_res_low | met |
| vdd to t1's difference, referred to the input, 0.1 to 10 MHz | <= -60 dB | -68.7 dB at ff_hot_lv_res_high | met |
| vdd to out with no signal, 10 Hz to 10 MHz | <= -40 dB | -22.7 dB at ss_cold_res_low (-24.6 to -22.7) | missed at every corner |
| vdd to out with no signal at 10 Hz (reported) | | -31.0 to -28.5 dB | |
| vdd to out at 1 mV rms in, 20 mV pk of 1 MHz on vdd (reported) | | -21.5 to -18.5 dB | |
| reading error from 20 mV pk of 1 MHz on vdd at 1 mV rms in | <= 0.1 dB | 0.39 dB at ss_cold_res_low (0.30 to 0.39) | missed at every corner |
| settling after a step down that follows a lasting strong signal (3 corners, 3 samples) | <= 2 us | 1.03 us at ss_cold, sample 3 (0.62 to 1.03) | met |
| the same at the two crossings (3 samples) | <= 2 us | 1.23 us at ff_hot_lv_res_high, sample 3 (0.48 to 1.23) | met |
| least out, no signal to a 1 V rms overload | >= 0.2 V | 0.249 V at ss_cold_res_low | met |
| least out, the same, 3 samples at ss_cold_res_low | >= 0.2 V | 0.238 V at sample 3 (0.238 to 0.258) | met |
| out at no signal on the operating point, 100 samples at ss_cold and at ss_cold_res_low | >= 0.2 V | 0.223 V at ss_cold, sample 67 (0.223 to 0.282) | met |
| out with the detectors idle, V_REF 8 % low | >= 0.2 V | 0.226 V at ss_cold_res_low | met |
| least vdd - out, no signal to a 1 V rms overload | >= 0.2 V | 0.853 V at ss_hot_res_high | met |
| vdd - out, all detectors saturated, V_REF 8 % high | >= 0.2 V | 0.789 V at ss_hot_res_high | met |
| least V_DS - V_dsat of the limited cells | >= 0 V | 0.099 V at ff_hot_lv_res_high | met |
| least V_DS - V_dsat of the rectifier at 0.33 V peak, V_REF 8 % high | >= 0 V | 0.256 V at ff_hot_lv_res_high | met |
| least V_SD - V_dsat of the fold output, all detectors saturated, V_REF 8 % high | >= 0.1 V | 0.115 V at ss_cold_res_low | met |
| least V_SD - V_dsat of the fold output, detectors idle and saturated, V_REF 8 % low | >= 0.1 V | 0.228 V at ss_cold_res_low | met |
| correction current span of the offset loop | >= 103 uA | 107.1 uA at ss_cold | met |
| log conformance without mismatch at tt | <= 0.35 dB | 0.375 dB | missed |
| log conformance without mismatch at ff_hot and ff_hot_lv_res_high | <= 0.50 dB | 0.446 dB at ff_hot_lv_res_high (0.416 to 0.446) | met |
| ripple without mismatch, 300 uV to 30 mV against its own line, tt, ff_hot and ff_hot_lv_res_high | <= 0.25 dB | 0.311 dB at ff_hot (0.296 to 0.311) | missed at every corner |
| top of the law's foot without mismatch (reported) | | -79.0 to -78.2 dBV | |
| law error at 100 uV (reported) | | -0.17 to 0.53 dB | |
| top of the law's foot against the 300 uV to 30 mV line (reported) | | -80.0 to -76.4 dBV | |
| chain gain to t5 at 10.7 MHz (reported) | | 67.1 to 69.1 dB | |
| share of the input bias resistors in the input noise (reported) | | 4.1 to 6.8 uV | |

Every unmet figure, and every part not built yet, is listed in `signoff/pending`, which CI prints. The law without mismatch meets its 0.50 dB at ff_hot and ff_hot_lv_res_high (0.416 and 0.446 dB), but reads 0.375 dB at tt against 0.35, and its ripple between stages 0.30 to 0.31 dB against 0.25. The short cell pair with a linear gate load on each tap and the copy of the pair on t5 took the law from 0.534, 0.649 and 0.737 dB and lowered its foot by 2.2 to 2.5 dB. The ripple is the rectifier's own law, and a split rectifier that flattens it lifts the foot again (doc/design_notes.rst, The law's shape). The input noise row misses at ff_hot_lv_res_high (44.1 uV) and ss_hot_res_high (44.0 uV). With the gain held by the servo the first pair's noise follows R_L and the temperature, and 42 uV there would need about 1 mW more than the 3.6 mW row allows (doc/design_notes.rst). The no-signal reading that this noise sets stays under its 50 uV row at every corner. The `floor_noise` bench is an estimate on transistors: ngspice's devices are silent in a transient, so the chain's own noise enters as one seeded Gaussian source at the input, sized so that the noise at t5 equals the .noise integral there. The specification's row `floor` belongs to the model, which reads 28.0 to 44.1 uV with each sample's offsets and the chain's noise.

The supply rows miss at every corner. The slope reference's and the fold's PMOS gate nodes follow vdd, which took vdd to out from +7 dB near 1 MHz to -22.7 dB at worst and a 20 mV ripple's reading error from 13 to 0.39 dB. What is left comes from the detectors' tails, whose current follows the taps' common mode, and from the summing node's capacitance to vss, which the fold must charge because the node follows vdd (doc/design_notes.rst, Supply at the output).

The model reads each detector's own rest current and step, cell 1's own gain and the offset loop's lift at the carrier in the sample's own chain, and each cell's pole rises with the level as the pair it drives is steered (see Model). It agrees with the transistors within 0.12 to 0.25 dB over the nine samples of CI, against 0.36 to 0.56 dB before the rising pole (doc/design_notes.rst, Model agreement).

The spread at 100 uV follows the common gain of the five cells, which the replica servo sets in each sample (doc/design_notes.rst, Bottom of the range under mismatch). The servo holds the stage's gain at 5.21 to 5.27 over the seven corners without mismatch and spreads it by 1.20 to 1.27 % sigma over eight samples at tt, ff_hot and ff_hot_lv_res_high. The Monte Carlo record on pooled seeds (`make montecarlo` on 14af6e2, before the output filter's bank and lift mirror units were lengthened, doc/records.rst) holds the conformance within 0.80 dB in all 64 samples (0.26 to 0.76 dB), with sigma 0.11 to 0.13 dB, and the no-signal reading with noise within 45 uV in 50 of 64 samples on the model, the rest at ff_hot_lv_res_high and ss_hot_res_high up to 46.9 uV. The servo's own bench there spreads the gain by 1.6 to 1.8 % sigma, with six of 64 samples over 5.356.

| corner | no-signal reading, transistors with injected noise (floor_noise) | no-signal reading, model with noise (samples) | conformance, transistors (samples) | conformance, model without noise (samples) |
|---|---|---|---|---|
| tt | 37.6 uV | 34.9 to 36.5 uV | 0.41 to 0.45 dB | 0.36 to 0.47 dB |
| ss_cold | 33.7 uV | 30.7 to 32.4 uV | 0.40 to 0.52 dB | 0.34 to 0.59 dB |
| ff_hot | 40.5 uV | 38.0 to 39.9 uV | 0.37 to 0.53 dB | 0.41 to 0.53 dB |
| ss_cold_res_low | 30.8 uV | 28.0 to 29.4 uV | 0.44 dB |  |
| ff_hot_lv_res_high | 44.3 uV | 42.0 to 44.1 uV | 0.39 to 0.55 dB |  |
| ss_hot_res_high | 43.6 uV |  |  |  |
| ff_cold_res_low | 31.9 uV |  |  |  |

The datasheet (doc/datasheet.rst) plots both conformance curves of every sample.

![law at tt](doc/plots/law_tt.png)

The plot comes from `make` on a fresh clone of commit cb86214: the law bench at tt with no mismatch, with the drawn stages extracted. Its conformance is 0.375 dB. Against its own line from 300 uV to 30 mV the law ripples by 0.30 dB, and it sits 0.25 dB or more over that line from 100 uV up to -79.0 dBV.

## Set-up and use

Two commands do all the set-up on a fresh machine of this project's kind:

| command | what it does |
|---|---|
| `make` | makes a Python environment in build/venv, draws the first stage into build/layout/stage.gds, simulates the law at tt with that stage extracted and writes doc/plots/law_tt.png (reading and conformance error against input level) |
| `make plots` | writes the datasheet's plots and its table of characteristics (doc/plots/) from a sign-off run folder, `RUN=build/signoff/rssi` by default; `STEP_RUN` and `NOISE_RUN` take the step and input_noise benches from other runs, and `RUN_LABEL`, `STEP_LABEL` and `NOISE_LABEL` name the runs in the captions |
| `make test` | runs the measurement tests (pytest), builds the layout, and runs `signoff run signoff/rssi.toml` and `signoff run signoff/stage.toml`, whole |

On a fresh clone of commit cb86214 with an empty HOME, `make` took 157 s on 8 cores, alone on the machine. A row of the law bench that misses at tt (the shape rows are open) does not stop the plot, and a law run that failed leaves the plot without its law, which then fails. `make test` checks that every make target that simulates a configuration with the drawn stage builds the layout first (tests/test_makefile.py, which reads `make -n` of each target in a copy of the tree).

The project needs the `signoff` sign-off tool, ngspice, Magic, the klayout Python module (`$PYTHON_EXE`) and the sky130A PDK under `$PDK_ROOT`, which the machine image provides. `signoff` builds nothing. It runs the benches at each corner and holds each figure to the specification, and for the drawn stage it also runs DRC, LVS and the extraction. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

While designing, one bench at one corner is run with `signoff sim signoff/rssi.toml BENCH --corner tt`. `make crossings` runs each block's shortest bench at fast transistors, 85 C and 1.98 V with high resistors, the one crossing of the specification's ranges that is not a CI corner. Its last results are in doc/crossings.rst.

`make montecarlo` draws mismatch at the hot corners on seeds that CI does not use (sweeps/montecarlo.toml) and writes into build/montecarlo the spread of every figure for each seed and pooled over a corner's seeds, its margin to its limit in sigma, one line a sample, the correlation of the error at 100 uV with the other figures, and its least-squares fit on the model's read of the same samples (gain to t5, floor from offsets, t5's offset at rest and each detector's step). `MC_RECORD` lists the parts as CORNER:SEED (two seeds at ff_hot_lv_res_high and one at ff_hot and ss_hot_res_high by default), and `MC_SAMPLES` (law, floor, model_floor, reference and servo), `MC_NOISE_SAMPLES` (floor_noise), `MC_MODEL_SAMPLES` (model) and `MC_JOBS` (runs at once in each command) set the draw. Each part's three commands are make targets of their own, so `make -j 3 montecarlo` runs three at once and an interrupted record goes on where it stopped, and `make montecarlo-clean` starts afresh. A row that misses does not stop the record, and the tables fail unless every expected run printed its figures. `make from-rest-check` runs the stepped benches (`CHECK_BENCHES`, law, floor and func by default) beside their decks that read every level from rest (sweeps/from_rest.toml), two samples at `CHECK_CORNER` where a bench's rows have samples, and prints their difference level by level. The record is described in doc/records.rst and the check in doc/design_notes.rst (Benches).

`make law-shape` (`SHAPE_CORNER`, tt by default) runs the model, rectifier, cell and law benches at one corner without mismatch and splits the law's ripple against its line from 300 uV to 30 mV into the rectifier's own law, the cells' DC transfer and pole, det0 and the offset loop's lift (model/law_shape.py, doc/design_notes.rst, The law's shape). The law bench reports that ripple as `conf_narrow_db` and the top of the law's foot, where the law comes within 0.25 dB of that line counted up from 100 uV, as `foot_dbv`.

`make step-budget` draws mismatch on a lone detector at tt and ff_hot_lv_res_high (`STEP_CORNERS`, `STEP_SEED` 31, `STEP_SAMPLES` 16) beside copies of it whose pairs, tails or both draw no mismatch (sweeps/fwr_parts.sp), and prints the spread of its rest current and step split into those parts. It fails when a detector's own step spreads by more than 1.2 % sigma (measure/step_budget.py, doc/design_notes.rst, Step spread from the idle split).

`make records` runs the records that are too long for CI, and writes their tables and CSV files into build/records: the model's law from 10 uV to 1 V rms at the five corners, readings under Rayleigh fading, weak signals after a lasting 1 V rms overload on transistors (sweeps/records.toml), and the distance error that the worst conformance error gives. Each part has its own target (`records-law`, `records-fading`, `records-overload`, `records-distance`). Their last results are in doc/records.rst.

## Benches

Every bench is a plain ngspice deck under benches/. Signals come from a 1 kohm differential source (500 ohm a side) at 10.7 MHz, with the level given as the source's EMF in V rms. IBIAS is 10 uA and out is loaded with 10 pF. The law bench steps its 33 levels upward from 100 uV in one transient. The source's envelope steps within 2 ns of a zero crossing of the carrier, the first level is held 20 carrier periods and every later one 13, and the reading is out averaged over the last carrier period of each hold. The floor and func benches step through their decades (and func's 1 V rms overload) the same way, each level held 20 carrier periods. In the other benches the reading is out averaged over eight whole periods of the carrier from 1.5 us, in a transient that starts at the rest point. With no signal the reading is the rest point itself, taken from the operating point. Scripts in measure/ turn the printed points into figures, and tests/ checks them on known answers.

| bench | figures | runs | seconds a run | minutes, all runs |
|---|---|---|---|---|
| model | conf_db, agree_db, dist_err_pct and reported figures | 16 | 55 to 204 | 36.4 |
| law | conf_db, slope_mv_db, intercept_dbv, conf_narrow_db, err_100u_db, foot_dbv, foot_error_db | 16 | 126 to 137 | 35.2 |
| model_floor | floor_uv, conf_db, slope_mv_db and reported figures | 29 | 54 to 75 | 29.5 |
| recovery | settle_us | 15 | 94 to 114 | 25.5 |
| floor_noise | floor_uv (with the injected noise) | 7 | 189 to 208 | 22.8 |
| floor | floor_uv | 28 | 23 to 31 | 12.4 |
| step | settle_us | 7 | 82 to 92 | 10.2 |
| rest | out_rest_v, vf_rest_v | 200 | 2 to 4 | 7.6 |
| ripple | ripple_db | 7 | 57 to 66 | 7.1 |
| func | min_decade_mv, out_low_v, out_top_margin_v | 10 | 32 to 42 | 5.9 |
| fwr_law | half_mv, headroom_v | 7 | 37 to 59 | 5.4 |
| supply_out | out_rejection_db, out_rejection_10hz_db, out_rejection_1mv_1meg_db, ripple_error_db | 7 | 23 to 29 | 3.0 |
| input_noise, startup, servo, loop, nbw, stability, supply, lim_cell_limit, out_filter_ac, power, out_filter_dc, lim_cell_ac, reference, noise, offset_loop_gm | their figures | 131 in all | 0 to 20 | 8.8 |

The seconds are wall time for one run inside the whole sign-off run, from the run's first file to its last. They come from the clean-clone `.ci/run` of commit cb86214 on 2026-12-22, with an empty HOME and a copy of the shared documents beside the clone, which passed in 28.3 minutes on 8 cores (1701 s) alone on the machine. Its runs add up to 209.8 minutes, over the project's budget of 200 run-minutes on this measure, and the `rest` bench's 200 operating points take 7.6 of them. The whole `.ci/run` took 212 CPU-minutes (user and system time of its own processes), under the budget of 450 CPU-minutes. A second clean-clone run, of c16a559, whose changes are comments only, gave identical figures alone on the machine in 26.8 minutes, 198.7 run-minutes (7.1 for `rest`) and 201 CPU-minutes, so the run-minute budget holds by less than the measure moves between runs (listed in `signoff/pending`). Without the `rest` bench its benches read 202.2 run-minutes, where a confirmation run of c07ff3f, with the same benches and the former output filter, read 186.2 run-minutes and 188 CPU-minutes alone on the machine, and the clean-clone run of c99496a 243.1 run-minutes and 245 CPU-minutes, so the measure moves by more than the runs' own cost between runs and hosts. The model bench's tone deck adds about 15 s to each `model` and `model_floor` run. A stepped law run took 383 CPU seconds against 853 from rest at tt, a floor run 48 against 76 and a func run 83 against 139 at ff_hot_lv_res_high, a recovery run about a sixth less with its reference readings at 2.25 us, and the model's arithmetic half its former time with identical results (doc/design_notes.rst, Benches). The `stability` bench drives each local loop's block alone, with its outer loop held, and steps a small current into one node of the loop. The `floor_noise` bench holds each sample of its noise source for 4 ns and takes the held source's sinc^2 shape into its size.

## Model

model/rssi_model.py models the chain with the parameters of one corner and one mismatch sample. A cell is its DC transfer (odd part, so that the lone cell's own offset drops out) on a slightly scaled input, followed by one pole. The pole comes from the cell's phase at 10.7 MHz, and the scale takes the rest of the cell's gain loss there, so the limited swing V_L stays that of the DC transfer. Every cell drives a pair whose gate capacitance falls away as it is steered (the next cell's, or on t5 the copy of the pair), so the pole rises with the level at the cell's input by a ratio fitted to a loaded stage under a carrier: at each peak, the pole that gives that stage's own detector step through the model's cell and detector law. The ratio never falls below one or with the level. Each cell's input offset is set so that the model's taps at rest equal the chain's. A rectifier is its DC law (even part, tabulated over v^2), corrected by the ratio of its 10.7 MHz law to the DC law at the same sine peak, then moved to the rest current of the same detector in the sample's chain and scaled so that its step to limited taps is that detector's own. The offset loop's balance is kept by a correction at t1 that holds t5's mean at its rest value. At the carrier the loop also adds a small residual output F t5 to t1, which lifts t1/t0 by about 4 % at rest and fades as t5 limits. The model adds it from t5's fundamental, and cell 1 takes its own gain without that lift. The reading is the filter's DC transfer of the summed rectifier means, offset so that the model's reading at rest equals the chain's.

The model works on a record of 64 samples a carrier period. Without noise one period is enough. With noise, a seeded Gaussian record of 2048 periods is added at t0, shaped so that the model's small-signal noise at t5 equals the chain's .noise spectrum there. It passes the limiters as the signal does, so a limited cell shares its swing between the two.

model/blocks.py makes the parameters. The command benches `model` and `model_floor` run four decks in their own folder through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. benches/model_chain.sp is the chain as the law bench builds it, so it draws the sample's mismatch. Its rssi netlist is written at run time from ip/rssi.spice with a 0 V source between the summing wire and each detector's iout, and one in each wire from t0 to det0 and cell 1, with every instance in its place. The deck gives the rest point, the source-to-tap response and the .noise spectrum at each tap, and then reads the sample's own blocks:

| read | how |
|---|---|
| each detector's rest current | the 0 V source in its iout, at the operating point |
| each detector's step | its current with every tap limited at DC, from 0.3 V across det0's and cell 1's inputs in each polarity, less its rest current; set against the lone rectifier's DC law at the same tap voltages |
| cell 1's gain and phase, the loop's feedback F | t0, t1 and t5 over four whole periods of a 2 mV rms transient (t1 linear, t5 limited), solved together with the chain's .ac at the carrier |

benches/model_cell.sp and benches/model_blocks.sp give the loaded cell's DC transfer and its gain and phase at 10.7 MHz, the rectifier's DC and 10.7 MHz laws, and the filter's DC transfer and poles. benches/model_tone.sp drives the same loaded stage with the carrier at 16 peaks from 5 mV to 1 V, each held six periods, and reads its own detector's mean current. These three run at the corner without mismatch, because a lone instance cannot draw the chain's mismatch, and they are biased from the chain's own bias nets. Cells 2 to 5 take their gains and phases from the chain's .ac.

| bench | figures | what it runs |
|---|---|---|
| model | conf_db (with noise and the sample's offsets), agree_db, dist_err_pct, and the reported conf_clean_db, slope_mv_db, ripple_db, conf_transistors_db and the sample's reads | the three decks, the model's law with and without noise on the law bench's grid, and, in runs that draw a mismatch sample, the transistor law from the law bench's own deck |
| model_floor | floor_uv, conf_db, slope_mv_db, and the reported floor_offsets_uv, noise_t5_mv and the sample's reads | the three decks, and the model's reading at rest with noise through the best-fit line of its law with noise |

The sample's reads are reported by both benches as det0_rest_ua to det5_rest_ua, det0_step_ua to det5_step_ua, cell1_gain and loop_lift_pct (the lift of t1/t0 at rest, |1/(1 - F G)| - 1, with G the gain from t1 to t5), so that a Monte Carlo record can set them beside each sample's agreement.

The transistor law costs most of a `model` run, and only the agreement needs it. Every row on `model.agree_db` draws mismatch samples, so runs without a sample (the stretch row `distance_error`) skip it and print no agree_db. The planted fault tests/faults/fold_one_to_one.patch draws the fold 1:1, and is aimed at the own row `model_conformance_typical` on model_floor's conformance at tt.

## Layout

`make layout` runs layout/stage.py, which has Magic's own generators draw the load resistors into build/layout/units, draws the transistor rows as plain shapes, wires them, and writes build/layout/stage.gds. `make layout-plot` writes doc/plots/stage_layout.png. Every device size is a constant at the top of the script.

| part | arrangement |
|---|---|
| input pair | two rows of two-finger units (w=22.5 l=0.5 a finger), ABBA in one row and BAAB in the next, a shorted dummy at each row end |
| cell tail | one row of six fingers between dummies |
| rectifier pairs | one row, the eight big units around the two small ones, mirror-symmetric, shorted dummies at the ends |
| rectifier tails | two rows of seven w=2 l=8 units, the tails interleaved as BAABBAA under ABBAABB, a shorted dummy at each row end |
| tap loads | one row under the loads, four w=5 l=5 gate fingers a tap in BAABABBA order, source and drain on vss |
| loads | two series segments a load, ABBA, between dummy resistors |
| wiring | metal2 tracks beside each row, one metal3 column a net at the left, ports labelled on metal3 |
| substrate | guard ring on vss, a tap row under every transistor row and one above each row of wide fingers |

Each tap carries an nfet_01v8 gate load to vss (w=20 l=5 in the schematic), drawn as four fingers that LVS merges into one device. The schematic draws each load as two segments too, and so does the servo's replica, because the second segment adds one head resistance (3.6 % of R_L).

`signoff run signoff/stage.toml` checks Magic and KLayout DRC, LVS, the extraction, the row `noise` on the extracted stage and the planted layout fault. The bench (benches/stage_noise.sp) loads the drawn stage with a second one and biases both from an instance of the bias block, so the tail current is the servo's at each corner. Its last run, on commit fd0cac7 with the l=0.5 pair and the tap gate loads, passed: 95.4 x 154.9 um (14840 um^2 by signoff's count), 405 fF of extracted wiring, and 4.76, 4.23 and 5.05 nV/rtHz at tt, ss_cold and ff_hot on the extraction. The planted fault (the gate of a rectifier device drawn on the wrong output) was caught by LVS. The run takes about 10 s.

![first stage](doc/plots/stage_layout.png)

## Repository

| folder | contents |
|---|---|
| ip/ | one block a file: lim_cell, fwr, stage, offset_loop, out_filter, bias, rssi |
| layout/ | the first stage's layout script and its plot |
| benches/ | ngspice testbenches |
| measure/ | measurement scripts that the benches' post steps run |
| model/ | the chain's model, its block simulations, the command benches `model` and `model_floor`, the records, the distance error and the estimate of the law's shape |
| signoff/ | sign-off configurations, the locked limits, and the list of open items |
| tests/ | tests of the measurement scripts, and planted faults in tests/faults/ |
| sweeps/ | configurations and decks run outside CI by make targets |
| doc/ | datasheet, design review table, design notes, crossing and record results, plots and the script that makes the datasheet's plots |
