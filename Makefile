# IDRAS: set-up, characterisation, tests and sign-off

VENV := .venv
PYTHON := $(VENV)/bin/python
CORNER := tt_1v80_27C
SAMPLES := 200
INVENTORY_SAMPLES := 100

.PHONY: install cells characterise window report run unit signoff validate plan test full clean

install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -e .
	touch $@

cells: install
	$(PYTHON) -m idras cells

characterise: cells
	$(PYTHON) -m idras characterise device --corner $(CORNER) --samples $(SAMPLES)
	$(PYTHON) -m idras characterise inventory --corner $(CORNER) --samples $(INVENTORY_SAMPLES)
	$(PYTHON) -m idras sweep --corner $(CORNER)
	$(PYTHON) -m idras characterise keff --corner $(CORNER)
	$(PYTHON) -m idras check keff --corner $(CORNER)
	$(PYTHON) -m idras characterise threshold --corner $(CORNER) --samples $(SAMPLES)
	$(PYTHON) -m idras check threshold --corner $(CORNER)
	$(PYTHON) -m idras characterise timer --corner $(CORNER) --samples $(SAMPLES)
	$(PYTHON) -m idras spec --corner $(CORNER)

window: cells
	$(PYTHON) -m idras check window --corner $(CORNER)
	$(PYTHON) -m idras window --corner $(CORNER)

report: cells
	$(PYTHON) -m idras report --corner $(CORNER)

run: characterise window report

unit: cells
	$(PYTHON) -m pytest -q -rA tests

signoff: cells
	signoff run signoff/idras-tables.toml

validate: cells
	$(PYTHON) -m idras check readpath --corner $(CORNER)
	$(PYTHON) -m idras validate --corner $(CORNER)

plan: cells
	$(PYTHON) -m idras validate --plan --corner $(CORNER)

test: characterise window report unit signoff validate

full:
	$(MAKE) characterise SAMPLES=1000

clean:
	rm -rf build
