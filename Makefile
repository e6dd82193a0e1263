# SWATH track-and-hold: main job, tests and design runs

SIGNOFF ?= signoff
CONFIG := signoff/swath.toml
JOBS ?= 4

# Every target runs in the clone's own venv, made from requirements.txt on first use. The
# benches' post scripts are started by signoff as python3, so the venv leads PATH.
VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export VIRTUAL_ENV := $(CURDIR)/$(VENV)

.PHONY: venv all sampler model test pytest signoff logic flow tables body-options boot-corners crossings convergence temperatures layout layout-png layout-cells datasheet clean

all: sampler

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# whole sampler at typical, from power-up, with the held waveform
sampler: layout
	$(SIGNOFF) sim $(CONFIG) function --corner tt --samples 0 --out build/sampler
	$(PYTHON) scripts/plot_held.py --file build/sampler/spec/function/tt/function.txt \
		--out build/sampler/held_tt.png --skip 5e-6 --title "drawn core extracted, tt, make sampler"
	@echo "held waveform: build/sampler/held_tt.png"

# behavioural model against the transistors at typical, drawn core extracted
model: layout
	$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 0 --out build/model

test: pytest signoff

pytest: venv
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: layout
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# sample sequencer: Icarus testbench and reset test, then the stock OpenROAD flow
logic: venv
	$(PYTHON) scripts/logic.py

flow: venv
	$(PYTHON) scripts/flow.py

tables: venv
	$(PYTHON) scripts/tables.py

body-options: layout venv
	$(PYTHON) scripts/design_runs.py body --schematic --jobs $(JOBS)

boot-corners: layout
	$(PYTHON) scripts/design_runs.py boot --jobs $(JOBS)

crossings: layout
	$(PYTHON) scripts/design_runs.py crossings --jobs $(JOBS)

convergence: layout
	$(PYTHON) scripts/design_runs.py convergence --jobs $(JOBS)

temperatures: layout
	$(PYTHON) scripts/design_runs.py temperatures --jobs $(JOBS)

# tables and curves of the README and datasheet, from the last whole signoff run
RUN_LABEL ?= signoff run signoff/swath.toml at $(shell git rev-parse --short HEAD)
datasheet: venv
	$(PYTHON) scripts/datasheet.py --run build/signoff/swath/spec --label "$(RUN_LABEL)"
	$(PYTHON) scripts/curves.py --run build/signoff/swath/spec --body "$$(ls -dt build/design/body/schematic-* | head -1)" \
		--label "$(RUN_LABEL)"

# drawn core, its plot and the single devices checked on their own
layout: venv
	$(PYTHON) layout/core.py --out build/layout/swath_core.gds

layout-png: layout
	$${PYTHON_EXE:-python3} layout/plot.py build/layout/swath_core.gds doc/layout.png

layout-cells: venv
	$(PYTHON) layout/cells.py --out build/layout/cells
	$(SIGNOFF) run layout/cells.toml --only drc
	@for cell in t_nfet t_nfet_long t_nfet_lvt t_pfet t_pfet_long t_switch t_mim_small t_mim_large; do \
		$(SIGNOFF) extract layout/cells.toml $$cell || exit 1; \
	done

clean:
	rm -rf build
