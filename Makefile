PYTHON ?= python3
PYTHON_EXE ?= python3
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all law plots test test-measure signoff crossings clean layout layout-plot \
	records records-parameters records-law records-fading records-overload records-distance

all: law

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

law: $(VENV)/ready
	signoff sim signoff/rssi.toml law --corner tt --samples 0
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
