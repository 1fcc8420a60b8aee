# IDRAS: set-up, characterisation, tests and sign-off

VENV := .venv
PYTHON := $(VENV)/bin/python
IDRAS := $(PYTHON) -m idras
CORNER := tt_1v80_27C

# committed tables, written by make full
SAMPLES := 1000
INVENTORY_SAMPLES := 100
TIMER_SAMPLES := 500

# CI's fixed sample: the first seeds of each committed table, kept in models/CORNER/sample
SAMPLE_DEVICE := 200
SAMPLE_INVENTORY := 50
SAMPLE_THRESHOLD := 40
SAMPLE_TIMER := 100

.PHONY: install cells characterise fresh sample window report run unit signoff validate plan test full bench clean

install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -e .
	touch $@

cells: install
	$(IDRAS) cells

characterise: cells
	$(IDRAS) characterise device --corner $(CORNER) --samples $(SAMPLES)
	$(IDRAS) characterise inventory --corner $(CORNER) --samples $(INVENTORY_SAMPLES)
	$(IDRAS) sweep --corner $(CORNER)
	$(IDRAS) characterise keff --corner $(CORNER)
	$(IDRAS) check keff --corner $(CORNER)
	$(IDRAS) characterise threshold --corner $(CORNER) --samples $(SAMPLES)
	$(IDRAS) check threshold --corner $(CORNER)
	$(IDRAS) characterise timer --corner $(CORNER) --samples $(TIMER_SAMPLES)
	$(IDRAS) spec --corner $(CORNER)

fresh: cells
	$(IDRAS) characterise device --sample --corner $(CORNER) --samples $(SAMPLE_DEVICE)
	$(IDRAS) characterise inventory --sample --corner $(CORNER) --samples $(SAMPLE_INVENTORY)
	$(IDRAS) characterise threshold --sample --corner $(CORNER) --samples $(SAMPLE_THRESHOLD)
	$(IDRAS) characterise timer --sample --corner $(CORNER) --samples $(SAMPLE_TIMER)

sample: fresh
	$(IDRAS) check sample --corner $(CORNER)
	$(IDRAS) sweep --corner $(CORNER)
	$(IDRAS) check keff --corner $(CORNER)
	$(IDRAS) check threshold --corner $(CORNER)
	$(IDRAS) spec --corner $(CORNER)

window: cells
	$(IDRAS) check window --corner $(CORNER)
	$(IDRAS) window --corner $(CORNER)

report: cells
	$(IDRAS) report --corner $(CORNER)

run: sample window report

unit: cells
	$(PYTHON) -m pytest -q -rA tests

signoff: cells
	signoff run signoff/idras-tables.toml

validate: cells
	$(IDRAS) check readpath --corner $(CORNER)
	$(IDRAS) validate --corner $(CORNER)

plan: cells
	$(IDRAS) validate --plan --corner $(CORNER)

test: sample window report unit signoff validate

# the literal sampler's CPU a 1 Mb die on one core against numpy's draws; gates nothing
bench: install
	$(PYTHON) -m idras.bench

full: characterise fresh
	rm -rf models/$(CORNER)/sample
	cp -r build/sample/$(CORNER) models/$(CORNER)/sample
	$(IDRAS) check sample --corner $(CORNER)
	$(IDRAS) window --corner $(CORNER)
	$(IDRAS) report --corner $(CORNER)
	$(MAKE) signoff validate

clean:
	rm -rf build
