PYTHON ?= python3
PYTHON_EXE ?= python3
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all law plots test test-measure signoff crossings clean layout layout-plot \
	records records-parameters records-law records-fading records-overload records-distance \
	from-rest-check montecarlo montecarlo-clean law-shape step-budget

all: law

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# a row that misses at tt (the shape rows have open items) must not stop the plot; a run that
# failed leaves no law in the log, and the plot then fails
law: $(VENV)/ready layout
	signoff sim signoff/rssi.toml law --corner tt --samples 0 || echo "law: a row missed or the run failed"
	python3 -m measure.plot build/signoff/rssi.sim.law/spec/law/tt/run.log doc/plots/law_tt.png

# the datasheet's plots and tables; the step and input_noise benches may come from other runs
RUN ?= build/signoff/rssi
RUN_LABEL ?=
STEP_RUN ?= $(RUN)
STEP_LABEL ?=
NOISE_RUN ?= $(RUN)
NOISE_LABEL ?=

plots: $(VENV)/ready
	PYTHONPATH=$(CURDIR) python3 doc/plots/datasheet.py --run "$(RUN)" --label "$(RUN_LABEL)" \
		--step-run "$(STEP_RUN)" --step-label "$(STEP_LABEL)" \
		--noise-run "$(NOISE_RUN)" --noise-label "$(NOISE_LABEL)" --out doc/plots

test: test-measure signoff

test-measure: $(VENV)/ready
	python3 -m pytest -q tests

signoff: $(VENV)/ready layout
	signoff run signoff/rssi.toml
	signoff run signoff/stage.toml

layout:
	$(PYTHON_EXE) layout/stage.py build/layout/stage.gds

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/stage.gds doc/plots/stage_layout.png

clean:
	rm -rf build

crossings: $(VENV)/ready layout
	signoff run sweeps/crossings.toml

RECORD_CORNERS := tt ss_cold ff_hot ss_cold_res_low ff_hot_lv_res_high
OVERLOAD_CORNERS := tt ss_cold ff_hot ff_hot_lv_res_high

records: records-law records-fading records-overload records-distance

records-parameters: $(VENV)/ready layout
	for corner in $(RECORD_CORNERS); do \
		signoff sim signoff/rssi.toml model_floor --corner $$corner --samples 0 --out build/records/$$corner || exit 1; \
	done

records-law: records-parameters
	python3 -m model.records law $(RECORD_CORNERS)

records-fading: records-parameters
	python3 -m model.records fading $(RECORD_CORNERS)

# about 7 minutes a corner, two at once
records-overload: $(VENV)/ready layout
	printf '%s\n' $(OVERLOAD_CORNERS) | xargs -P 2 -I CORNER \
		signoff sim sweeps/records.toml overload --corner CORNER --out build/records/overload_CORNER
	python3 -m model.records overload $(OVERLOAD_CORNERS)

records-distance: records-law
	python3 -m model.records distance

# the stepped benches against their decks that read every level from rest, at one corner with
# two samples where the bench's rows have any; bash's time gives each bench's CPU seconds
CHECK_CORNER ?= ff_hot_lv_res_high
CHECK_BENCHES ?= law floor func

from-rest-check: $(VENV)/ready layout
	rm -rf build/from_rest
	for bench in $(CHECK_BENCHES); do \
		for deck in $$bench $${bench}_from_rest; do \
			bash -c "time -p signoff sim sweeps/from_rest.toml $$deck --corner $(CHECK_CORNER) --samples 2 -j 2 \
				--out build/from_rest/$$deck" || exit 1; \
		done; \
		for run in build/from_rest/$$bench/spec/$$bench/*/; do \
			echo "$$bench $$(basename $$run)"; \
			python3 -m measure.law_compare --tag $$bench \
				build/from_rest/$${bench}_from_rest/spec/$${bench}_from_rest/$$(basename $$run)/run.log \
				$$run/run.log || exit 1; \
		done; \
	done

# mismatch at the hot corners on seeds that CI does not draw; sample k of seed s is s * 10000 + k.
# each CORNER:SEED of MC_RECORD is a part of the record, and the tables pool the seeds of a corner
MC_RECORD ?= ff_hot_lv_res_high:11 ff_hot_lv_res_high:21 ff_hot:11 ss_hot_res_high:11
MC_SAMPLES ?= 16
MC_NOISE_SAMPLES ?= 8
MC_MODEL_SAMPLES ?= 4
MC_JOBS ?= 4
MC_COMMIT := $(shell git rev-parse --short HEAD)
MC_CORNER = $(firstword $(subst -seed, ,$*))
MC_SIM = signoff sim sweeps/montecarlo.toml --seed $(lastword $(subst -seed, ,$*)) -j $(MC_JOBS) --corner $(MC_CORNER)

# each part of each corner and seed is a target of its own, so that an interrupted record goes on
# where it stopped; a row that misses does not stop it, because the tables then check that every run
# printed its figures. make montecarlo-clean starts afresh
MC_FOLDERS := $(foreach part,$(MC_RECORD),build/montecarlo/$(subst :,-seed,$(part)))
MC_PARTS := $(foreach folder,$(MC_FOLDERS),$(folder)/main/done $(folder)/noise/done $(folder)/model/done)

montecarlo: $(VENV)/ready layout $(MC_PARTS)
	python3 -m measure.montecarlo build/montecarlo --config sweeps/montecarlo.toml --corners $(MC_RECORD) \
		--expect law=$(MC_SAMPLES) floor=$(MC_SAMPLES) model_floor=$(MC_SAMPLES) reference=$(MC_SAMPLES) \
		servo=$(MC_SAMPLES) floor_noise=$(MC_NOISE_SAMPLES) model=$(MC_MODEL_SAMPLES) \
		--label "make montecarlo on commit $(MC_COMMIT), transistors with the drawn stage extracted \
	and the model, at CORNER:SEED $(MC_RECORD) (sample k of seed s is s * 10000 + k), $(MC_SAMPLES) samples of \
	law, floor, model_floor, reference and servo, $(MC_NOISE_SAMPLES) of floor_noise and $(MC_MODEL_SAMPLES) \
	of model a part."

build/montecarlo/%/main/done: | $(VENV)/ready layout
	$(MC_SIM) law floor model_floor reference servo --samples $(MC_SAMPLES) \
		--out $(@D) || echo "montecarlo: $* main: a row missed or a run failed"
	touch $@

build/montecarlo/%/noise/done: | $(VENV)/ready layout
	$(MC_SIM) floor_noise --samples $(MC_NOISE_SAMPLES) \
		--out $(@D) || echo "montecarlo: $* noise: a row missed or a run failed"
	touch $@

build/montecarlo/%/model/done: | $(VENV)/ready layout
	$(MC_SIM) model --samples $(MC_MODEL_SAMPLES) \
		--out $(@D) || echo "montecarlo: $* model: a row missed or a run failed"
	touch $@

montecarlo-clean:
	rm -rf build/montecarlo

# the law's ripple split into the rectifier's own law, the cells' DC transfer and pole, det0 and the
# loop's lift, from the blocks' own laws at one corner without mismatch, beside the transistor law
SHAPE_CORNER ?= tt
SHAPE_RUN = build/shape/$(SHAPE_CORNER)/spec

law-shape: $(VENV)/ready layout
	signoff sim sweeps/shape.toml model fwr_law lim_cell_ac cell_dc law --corner $(SHAPE_CORNER) --samples 0 -j 3 \
		--out build/shape/$(SHAPE_CORNER)
	python3 -m model.law_shape --blocks $(SHAPE_RUN)/model/$(SHAPE_CORNER)/blocks.json \
		--rectifier $(SHAPE_RUN)/fwr_law/$(SHAPE_CORNER)/fwr_dc.txt \
		--cell-dc $(SHAPE_RUN)/cell_dc/$(SHAPE_CORNER)/cell_dc.txt \
		--cell-ac $(SHAPE_RUN)/lim_cell_ac/$(SHAPE_CORNER) --transistors $(SHAPE_RUN)/law/$(SHAPE_CORNER)

# a lone detector's step and rest current over mismatch, split into the pairs', the tails' and the shared
# bias's parts by copies of the rectifier whose parts draw no mismatch
STEP_CORNERS ?= tt,ff_hot_lv_res_high
STEP_SEED ?= 31
STEP_SAMPLES ?= 16

step-budget: $(VENV)/ready layout
	python3 sweeps/fwr_variants.py build/step_deck/fwr_variants.spice
	signoff sim sweeps/step.toml fwr_parts --corner $(STEP_CORNERS) --samples $(STEP_SAMPLES) --seed $(STEP_SEED) -j 2 \
		--out build/step
	python3 -m measure.step_budget build/step
