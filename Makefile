# SWATH track-and-hold: main job, tests and design runs

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/swath.toml

.PHONY: all sampler test pytest signoff tables body-options crossings convergence clean

all: sampler

# whole sampler at typical, from power-up, with the held waveform
sampler:
	$(SIGNOFF) sim $(CONFIG) function --corner tt --samples 0 --out build/sampler
	$(PYTHON) scripts/plot_held.py --file build/sampler/spec/function/tt/function.txt \
		--out build/sampler/held_tt.png --skip 5e-6 --title "schematic, tt, make sampler"
	@echo "held waveform: build/sampler/held_tt.png"

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff:
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

tables:
	$(PYTHON) scripts/tables.py

body-options:
	$(PYTHON) scripts/design_runs.py body

crossings:
	$(PYTHON) scripts/design_runs.py crossings

convergence:
	$(PYTHON) scripts/design_runs.py convergence

clean:
	rm -rf build
