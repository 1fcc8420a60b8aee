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

.PHONY: install cells characterise grid fresh sample window macro liberty report run unit signoff validate plan test full bench costs clean

install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -e .
	touch $@

cells: install
	$(IDRAS) cells

# the device grid over VDD and temperature, with the interpolation errors at its off-grid points
grid: cells
	$(IDRAS) characterise grid --samples $(SAMPLES)

characterise: grid
	$(IDRAS) characterise inventory --corner $(CORNER) --samples $(INVENTORY_SAMPLES)
	$(IDRAS) sweep --corner $(CORNER)
	$(IDRAS) characterise keff --corner $(CORNER)
	$(IDRAS) check keff --corner $(CORNER)
	$(IDRAS) characterise threshold --corner $(CORNER) --samples $(SAMPLES)
	$(IDRAS) check threshold --corner $(CORNER)
	$(IDRAS) characterise timer --corner $(CORNER) --samples $(TIMER_SAMPLES)
	$(IDRAS) spec --corner $(CORNER)

fresh: cells
	rm -rf build/sample
	$(IDRAS) characterise grid --sample --samples $(SAMPLE_DEVICE)
	$(IDRAS) characterise inventory --sample --corner $(CORNER) --samples $(SAMPLE_INVENTORY)
	$(IDRAS) characterise threshold --sample --corner $(CORNER) --samples $(SAMPLE_THRESHOLD)
	$(IDRAS) characterise timer --sample --corner $(CORNER) --samples $(SAMPLE_TIMER)

sample: fresh
	$(IDRAS) check sample --corner $(CORNER)
	$(IDRAS) check interpolation --corner $(CORNER)
	$(IDRAS) check scaling --corner $(CORNER)
	$(IDRAS) sweep --corner $(CORNER)
	$(IDRAS) check keff --corner $(CORNER)
	$(IDRAS) check threshold --corner $(CORNER)
	$(IDRAS) spec --corner $(CORNER)

window: cells
	$(IDRAS) check window --corner $(CORNER)
	$(IDRAS) window --corner $(CORNER)

# the reduced macro's read at the committed chain against the window, its write, and the replica deck; addr0's
# setup against its flip-flop alone
macro: cells
	$(IDRAS) check macro
	$(IDRAS) check constraints

# the macro's Liberty rebuilt from the committed tables, and signoff's rows on fresh runs of the reduced macro,
# port 0's setup and hold on its logic alone
liberty: cells
	$(IDRAS) liberty --out build/liberty
	signoff run signoff/idras-macro.toml
	signoff run signoff/idras-macro-port0.toml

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

test: sample window macro liberty report unit signoff validate

# the literal sampler's CPU a 1 Mb die on one core against numpy's draws; gates nothing
bench: install
	$(PYTHON) -m idras.bench

# the reduced macro's device count and the CPU-seconds of a load, a reset and a read; gates nothing
costs: cells
	$(IDRAS) costs

full: characterise fresh
	for point in build/sample/*/; do \
	  name=$$(basename $$point); rm -rf models/$$name/sample; cp -r $$point models/$$name/sample; \
	done
	$(IDRAS) check sample --corner $(CORNER)
	$(IDRAS) check interpolation --corner $(CORNER)
	$(IDRAS) check scaling --corner $(CORNER)
	$(IDRAS) window --corner $(CORNER)
	$(IDRAS) characterise macro
	$(IDRAS) characterise arcs
	$(IDRAS) characterise cycle
	$(IDRAS) characterise pins
	$(IDRAS) characterise constraints
	$(IDRAS) liberty
	$(IDRAS) spec --liberty
	$(IDRAS) liberty --compare
	$(IDRAS) report --corner $(CORNER)
	$(MAKE) signoff validate macro liberty

clean:
	rm -rf build
